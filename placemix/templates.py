from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "netlist" / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name, **values):
    return environment.get_template(f"{name}.spice.j2").render(**values)
