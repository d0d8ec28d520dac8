from alops.cli import main

main(prog_name="alops")
