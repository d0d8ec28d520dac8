from alops import kit


def nm(value):
    """A length in um, rounded to whole nm, the layout's resolution."""
    return int(round(value * 1000))


def snap(value):
    """Down to the kit's drawing grid, in nm."""
    step = nm(kit.grid())
    return value // step * step


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise ValueError(f"{what} {value!r} is not a positive whole number")
    return value


def decimal(value, places):
    """value / 10**places written out exactly, with no trailing zeros."""
    whole_part, fraction = divmod(value, 10 ** places)
    text = f"{fraction:0{places}d}".rstrip("0")
    return f"{whole_part}.{text}" if text else str(whole_part)


def length_text(length_nm):
    """A length of whole nm as a netlist or PCell value in um: 9735 gives '9.735u'."""
    return decimal(whole(length_nm, "length in nm"), 3) + "u"


def area_text(area_nm2):
    """An area of whole nm2 in square um with the p suffix (1e-12 m2): 126469200 gives '126.4692p'."""
    return decimal(whole(area_nm2, "area in nm2"), 6) + "p"
