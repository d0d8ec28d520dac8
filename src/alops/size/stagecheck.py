import re
import shutil
import subprocess
from pathlib import Path

from alops import kit
from alops.size import bias

FIGURE = re.compile(r"^(gain_db|vn_nv) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class CheckError(RuntimeError):
    pass


def rppd_length(resistance, width, rsh):
    """Drawn length in um of a straight rppd of the given resistance, as its model counts it:
    the sheet over the effective width and the two end resistances."""
    length, _, _ = bias.rppd_shape(resistance, width, rsh, bends=0)
    return length


def header(process, res, temp):
    """Models of a corner, the supply and the input and output reference, with the input
    source: AC 1 on the plus input, so that the differential input is 1."""
    models = kit.Kit().models
    return (f".lib {models}/cornerMOShv.lib mos_{process}\n.lib {models}/cornerRES.lib res_{res}\n"
            f".temp {temp:g}\nvdd vdd 0 3.0\nvcm cm 0 1.5\nvip inp cm dc 0 ac 1\nvin inn cm dc 0 ac 0")


def double_pair(nmos, pmos, load, tail, res):
    """The double pair of Fig. 21 with ideal tails, its loads rppd to the output reference."""
    width = 0.5
    length = rppd_length(load, width, kit.rppd_sheet(res))
    return f"""xn1 outn inp sn 0 sg13_hv_nmos w={nmos.w:.3f}u l={nmos.l:.3f}u ng=1
xn2 outp inn sn 0 sg13_hv_nmos w={nmos.w:.3f}u l={nmos.l:.3f}u ng=1
xp1 outn inp sp vdd sg13_hv_pmos w={pmos.w:.3f}u l={pmos.l:.3f}u ng=1
xp2 outp inn sp vdd sg13_hv_pmos w={pmos.w:.3f}u l={pmos.l:.3f}u ng=1
itn sn 0 dc {tail:.6e}
itp vdd sp dc {tail:.6e}
xr1 outp cm 0 rppd w={width:g}u l={length:.3f}u
xr2 outn cm 0 rppd w={width:g}u l={length:.3f}u"""


def deck(result, stage, process="tt", res="typ", temp=27.0, carrier_khz=134.2):
    """One double-pair stage at the hand sizes: AC gain and input-referred noise at the carrier."""
    nmos, pmos = result[stage]
    return f"""* {stage} double pair at the hand sizes, {process} {temp:g} C
{header(process, res, temp)}
{double_pair(nmos, pmos, result["loads"][stage], 2 * nmos.current, res)}
.control
ac lin 1 {carrier_khz:g}k {carrier_khz:g}k
let gain = vdb(outp, outn)
echo "gain_db = $&gain"
noise v(outp, outn) vip lin 1 {carrier_khz:g}k {carrier_khz:g}k
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_nv = $&vn"
.endc
.end
"""


def batch(text, folder, name="stage"):
    """Run a deck in batch ngspice, one thread, in its own folder with the kit's OSDI models:
    the exit status and everything it printed, also kept in NAME.log."""
    tool = shutil.which("ngspice")
    if tool is None:
        raise CheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit.Kit().root / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in OSDI))
    (folder / f"{name}.cir").write_text(text)
    run = subprocess.run([tool, "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout, run.stderr


def simulate(text, folder, figures=("gain_db", "vn_nv")):
    """The printed figures of a stage deck; a failed run or a missing figure fails."""
    returncode, stdout, stderr = batch(text, folder)
    wanted = set(figures)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    if returncode != 0 or set(figures) != wanted:
        tail = "\n".join((stdout + stderr).strip().splitlines()[-5:])
        raise CheckError(f"the stage deck in {folder} failed (exit {returncode}):\n{tail}")
    return figures
