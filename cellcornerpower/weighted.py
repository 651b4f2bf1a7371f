TAPER = 3.6                 # optimum taper of a clock buffer chain where diffusion equals gate capacitance
DIFFUSION = 1.0
STAGES = 4
ALPHA = 0.25                # complete transitions per clock cycle of a random data signal
SWITCHING_ALPHA = 0.5       # the data activity of the switching experiment, one high and one low a cycle


class WeightError(ValueError):
    pass


def clock_weight(taper=TAPER, diffusion=DIFFUSION, stages=STAGES):
    """Power of an optimal N-stage clock buffer over the power measured at the clock inputs it drives (the paper's
    equation 9)."""
    if taper <= 1.0 or diffusion < 0.0 or stages < 1 or int(stages) != stages:
        raise WeightError(f"no buffer chain with taper {taper}, diffusion ratio {diffusion} and {stages} stages")
    grown = taper ** stages
    return 1.0 + (grown - 1.0) * (1.0 + diffusion) / (grown * (taper - 1.0))


def clock_weight_approximate(taper=TAPER, diffusion=DIFFUSION):
    """The same for a long chain, where u^(N-1) is taken as u^N (the paper's equation 10)."""
    if taper <= 1.0 or diffusion < 0.0:
        raise WeightError(f"no buffer chain with taper {taper} and diffusion ratio {diffusion}")
    return 1.0 + (1.0 + diffusion) / (taper - 1.0)


def data_weight(alpha=ALPHA):
    """Data activity of the system over that of the switching experiment (the paper's equation 11). alpha counts
    complete transitions (0 to 1 to 0) per clock cycle; OpenSTA's activity counts single transitions, twice as
    many."""
    if alpha < 0.0:
        raise WeightError(f"activity {alpha} is negative")
    return alpha / SWITCHING_ALPHA


def sta_activity(alpha):
    """OpenSTA's set_power_activity -activity for a data activity alpha: single transitions per clock period."""
    return 2.0 * alpha


def figures(vdd, charge, experiment, delay):
    """Average power, power-delay product and energy-delay product of a weighted charge over the experiment's
    length, with the mean output delay measured in the same run."""
    if experiment <= 0.0 or delay <= 0.0:
        raise WeightError("the experiment and the delay must be positive")
    energy = vdd * charge
    return {"power": energy / experiment, "pdp": energy, "edp": energy * delay}
