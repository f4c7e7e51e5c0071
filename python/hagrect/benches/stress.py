from .. import scan, search, spice
from . import common

LOW, HIGH, STEP = 1.5, 2.3, 0.02
CYCLES, WINDOW = 300, 100


def stress(setting):
    setting.iload = 0.0
    code = common.choose_trim(setting)
    text = setting.netlist.read_text() + "\n" + (spice.root() / "spice/hagrect.spice").read_text()
    found_devices = scan.devices(text, "hagrect", "xdut", common.dut(code))
    diffusions = scan.substrate_diffusions(text, "hagrect", "xdut", common.dut(code))
    probes = scan.nodes(found_devices)
    tables = {}

    def settles_below(rail):
        table = f"stress{len(tables)}.txt"
        control = ["set wr_singlescale", "set wr_vecnames", "run",
                   f"wrdata {table} " + " ".join(f"v({node})" for node in probes)]
        found = common.rf_run(setting, code, rail, f"stress{len(tables)}", cycles=CYCLES, window=WINDOW,
                              saves=[f"v({node})" for node in probes], control=control)
        tables[rail] = table
        return found["rail_net"] <= 0

    low, high = search.least_passing(settles_below, LOW, HIGH, STEP)
    waves = scan.read_table(setting.folder / tables[high], (CYCLES - WINDOW) * common.PERIOD)
    volts, device, first, second = scan.worst_pair(found_devices, waves)
    print(f"worst pair: {device} between {first} and {second}")
    forward, diffusion, node = scan.forward_bias(diffusions, waves)
    print(f"worst substrate diffusion: {diffusion} at {node}")
    return {"vmax_v": volts, "substrate_forward_v": forward, "rail_v": high}


if __name__ == "__main__":
    common.main(stress)
