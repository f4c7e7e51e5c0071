from .. import montecarlo as collector, spice
from . import common

# The output error row's rail and load range
RAILS = {"low_rail": 1.35, "high_rail": 1.95}
LOADS = {"no_load": 0.0, "full_load": 10e-6}
POINTS = [(f"{rail}_{load}", RAILS[rail], LOADS[load]) for rail in RAILS for load in LOADS]

# ngspice prints this when an operating point has failed and it falls back to a transient run,
# whose end it then reports as the operating point.
FALLBACK = "transient op started"


def fell_back(log):
    return FALLBACK in log.lower()


def deck(setting, code):
    lines = [common.head(setting, "hagrect output error under mismatch"),
             f"vrail VRAIL 0 {POINTS[0][1]}",
             *common.front_end(code, rf="0"),
             # The load is a current source, so that one run can take it to zero and back.
             "iload VOUT 0 dc 0",
             ".control"]
    for name, rail, load in POINTS:
        lines += [f"alter vrail dc={rail}", f"alter iload dc={load:.6g}", "op",
                  f"let {name}_v = v(VOUT)", f"let {name}_reference = v(xdut.vref)",
                  f"print {name}_v {name}_reference"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def montecarlo(setting):
    code = common.choose_trim(setting)
    wanted = [f"{name}_{kind}" for name, _, _ in POINTS for kind in ("v", "reference")]
    found = spice.run(deck(setting, code), setting.folder, "montecarlo", wanted)

    # FAILED OPERATING POINTS
    for run in ("trim", "montecarlo"):
        if fell_back((setting.folder / f"{run}.log").read_text()):
            raise common.BenchError(f"an operating point of the {run} run failed and ngspice fell back to a transient run")

    signed = {}
    for name, rail, load in POINTS:
        common.reference_running(found[f"{name}_reference"], f"a {rail} V rail and {load * 1e6:g} uA")
        signed[name] = 100 * (found[f"{name}_v"] - common.TARGET) / common.TARGET
    _, worst = collector.worst_point(signed)
    return {**{f"{name}_pct": value for name, value in signed.items()}, "error_pct": worst, "trim_code": code}


if __name__ == "__main__":
    common.main(montecarlo)
