import math


class NotSteady(RuntimeError):
    pass


def steady(rail_net, rail_draw, output_net, output_draw, share=0.1, floor=0.2e-6):
    """True where the rail's and the output's net currents are small against what each feeds.

    rail_net is the average current into the storage capacitor, rail_draw what the circuit takes from
    the rail, output_net the average current into the output capacitor, output_draw the load and divider.
    """
    numbers = (rail_net, rail_draw, output_net, output_draw, share, floor)
    if not all(isinstance(n, (int, float)) and math.isfinite(n) for n in numbers):
        raise NotSteady(f"a current is missing or not finite: {numbers}")
    if rail_draw < 0 or output_draw < 0:
        raise NotSteady("a draw is negative, so the probes are wired the wrong way round")
    return abs(rail_net) <= max(share * rail_draw, floor) and abs(output_net) <= max(share * output_draw, floor)
