import os

from .. import bursts, spice
from . import common

RAIL = 1.40
# VOUT is forced from 92% to 101% of its regulated value in 90 ms, about 1.2 mV per ms. The PG
# comparator runs on about 20 nA, and at 36 mV per ms it rose 1% of VOUT late.
START, STOP, RAMP = 0.92, 1.01, 90e-3
STEP = 25e-6
CHOSEN = -1


def code_of(text, setting):
    """A trim code from the row's parameter: 0 to 15, or -1 for the code that the trim search chooses.

    signoff hands every parameter to the decks as a number, so the search has a number too.
    """
    try:
        value = float(text)
    except ValueError:
        raise common.BenchError(f"the trim code is not a number: {text!r}") from None
    if value == CHOSEN:
        return common.choose_trim(setting)
    if not value.is_integer() or int(value) not in common.CODES:
        raise common.BenchError(f"the trim code {text!r} is neither -1 nor a whole number from 0 to 15")
    return int(value)


def deck(setting, code):
    """The front end at a held rail, regulating, then with VOUT forced up slowly through PG's threshold."""
    return "\n".join([
        common.head(setting, "hagrect power-good threshold"),
        f"vrail VRAIL 0 {RAIL}",
        *common.front_end(code, rf="0"),
        "xout VOUT 0 storage_cap",
        f"iload VOUT 0 {common.TRIM_LOAD:g}",
        # The forcing source is parked behind a teraohm while the loop finds its own VOUT.
        "vforce force 0 dc 0",
        "rforce force VOUT 1e12",
        f"bpg_level level 0 v = v(PG) - max(0.5 * v(VOUT), {bursts.FLOOR:g})",
        ".control",
        "op",
        "let regulated = v(VOUT)",
        "let reference = v(xdut.vref)",
        "echo \"vout_regulated_v = $&regulated\"",
        "echo \"reference_v = $&reference\"",
        f"let low = {START} * regulated",
        f"let high = {STOP} * regulated",
        f"alter @vforce[pwl] = [ 0 $&low {RAMP:g} $&high ]",
        "alter rforce = 0.01",
        f"tran {STEP:g} {RAMP:g} 0 {STEP:g}",
        "meas tran vout_trip find v(VOUT) when v(level)=0 rise=1",
        ".endc", ".end", ""])


def powergood(setting):
    setting.iload = common.TRIM_LOAD
    code = code_of(os.environ.get("SIGNOFF_CODE", ""), setting)
    found = spice.run(deck(setting, code), setting.folder, "powergood",
                      ["vout_regulated_v", "reference_v", "vout_trip"])
    common.reference_running(found["reference_v"], "the regulated operating point")
    return {"share_pct": 100 * found["vout_trip"] / found["vout_regulated_v"], "vout_trip_v": found["vout_trip"],
            "vout_regulated_v": found["vout_regulated_v"], "trim_code": code}


if __name__ == "__main__":
    common.main(powergood)
