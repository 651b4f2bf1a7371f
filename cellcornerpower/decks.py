from pathlib import Path

import jinja2

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "templates"
SOURCE_RAMP = 20e-12
LEAD = 0.5e-9
_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return _environment.get_template(template).render(**values)


def pwl(initial, steps, pin, vdd_name="vdd"):
    """PWL points of one pin's source over the step sequence; step k starts at lead + k * sp."""
    level = initial[pin]
    points = [f"0 {{{level}*{vdd_name}}}"]
    for index, step in enumerate(steps):
        if pin in step and step[pin] != level:
            points.append(f"{{lead+{index}*sp}} {{{level}*{vdd_name}}}")
            level = step[pin]
            points.append(f"{{lead+{index}*sp+tr}} {{{level}*{vdd_name}}}")
    return " ".join(points)


def step_times(count, spacing, lead=LEAD):
    return [lead + index * spacing for index in range(count + 1)]
