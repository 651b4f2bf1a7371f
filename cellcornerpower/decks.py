from pathlib import Path

import jinja2

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "templates"
SOURCE_RAMP = 20e-12
LEAD = 0.5e-9
environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return environment.get_template(template).render(**values)


def pwl(sequence, pin, vdd_name="vdd", moving=None):
    """PWL points of one pin's source over a step sequence; step k starts at lead + starts[k] * sp.

    moving = (step index, parameter name) shifts that step's edge of this pin by the parameter.
    """
    level = sequence.initial[pin]
    starts = sequence.starts
    points = [f"0 {{{level}*{vdd_name}}}"]
    for index, step in enumerate(sequence.all_steps):
        if pin in step and step[pin] != level:
            shift = f"+{moving[1]}" if moving and moving[0] == index else ""
            points.append(f"{{lead+{starts[index]:.6g}*sp{shift}}} {{{level}*{vdd_name}}}")
            level = step[pin]
            points.append(f"{{lead+{starts[index]:.6g}*sp{shift}+tr}} {{{level}*{vdd_name}}}")
    return " ".join(points)


def step_times(sequence, spacing, lead=LEAD):
    return [lead + start * spacing for start in sequence.starts]
