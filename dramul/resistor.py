"""One divider segment alone on the kit's res_xhigh_po model, at a corner's temperature."""

import math
import re
from pathlib import Path

import numpy as np

from dramul import spice
from dramul.sizes import format_um

CELL = "sky130_fd_pr__res_xhigh_po"
MODELS = spice.KIT / "continuous" / "models_resistors.spice"
COPY = "res_xhigh_po_body_tc"
FORMS = ("schematic", "extracted")

# bias of the divider's bottom segment at 5.0 V, with r0 and the substrate on vss
BIAS = 0.625
CURRENT = "i(vbias)"
BODY_ENDS = ("v(xsegment.t1)", "v(xsegment.t2)")


class ResistorError(Exception):
    pass


def segment_size(sizes):
    shapes = {(r.w, r.l) for r in sizes.resistors.values()}
    if len(shapes) != 1:
        raise ResistorError(f"{sizes.path}: the divider is drawn from one segment size, "
                            f"and these sizes give {len(shapes)}")
    return shapes.pop()


def instance(w, l, form="schematic", cell=CELL):
    """The segment as the schematic netlist places it, or as Magic's extraction does (the kit's width wrapper)."""
    if form == "schematic":
        return f"{cell} w={format_um(w)} l={format_um(l)} mult=1 m=1"
    if form == "extracted":
        return f"{cell}_{format_um(w).replace('.', 'p')} l={format_um(l)}"
    raise ResistorError(f"form {form!r} is not one of {', '.join(FORMS)}")


def segment_deck(device, temperature, res=None, cells=""):
    lines = [f"one divider segment ({device.split()[0]}), {temperature:g} C",
             spice.model_header("tt", temperature, res=res, cap=res).rstrip()]
    if cells:
        lines.append(cells.rstrip())
    lines += [f"Vbias r1 0 {BIAS:g}",
              f"Xsegment 0 r1 0 {device}",
              ".op",
              ".end"]
    return "\n".join(lines) + "\n"


def _value(vectors, name):
    if name not in vectors:
        raise ResistorError(f"the run holds no {name}")
    values = np.ravel(np.asarray(vectors[name], dtype=float))
    if values.size != 1 or not math.isfinite(values[0]):
        raise ResistorError(f"{name} is not one finite operating point: {values!r}")
    return float(values[0])


def resistance(vectors):
    current = -_value(vectors, CURRENT)
    if current <= 0:
        raise ResistorError(f"the segment carries {current:g} A at {BIAS:g} V")
    return BIAS / current


def body_resistance(vectors):
    """The segment less its two end resistors, from the schematic form's inner nodes."""
    start, end = (_value(vectors, name) for name in BODY_ENDS)
    return (end - start) * resistance(vectors) / BIAS


def body_tc_copy(path=MODELS):
    """The kit's segment renamed COPY, with its body model's tc1 and tc2 moved onto the body's own line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResistorError(f"{path}: the kit's resistor models can't be read ({error.strerror})") from None

    block = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends\s+{CELL}\b", text, re.S | re.M)
    if not block:
        raise ResistorError(f"{path}: no subcircuit {CELL}")
    lines = block.group(0).splitlines()

    model = next((line for line in lines if re.match(r"\.model\s+resbody\s+r\s", line)), None)
    if model is None:
        raise ResistorError(f"{path}: {CELL} has no .model resbody line")
    coefficients = [re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|\S+)", model) for name in ("tc1", "tc2")]
    if not all(coefficients):
        raise ResistorError(f"{path}: .model resbody gives no tc1 or no tc2: {model}")

    body = [index for index, line in enumerate(lines) if re.match(r"rbody\s+t1\s+t2\s+resbody\s", line)]
    if len(body) != 1:
        raise ResistorError(f"{path}: {CELL} holds {len(body)} body lines (rbody t1 t2 resbody), expected one")
    last = body[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[last] += " " + " ".join(f"{name}={match.group(1)}"
                                  for name, match in zip(("tc1", "tc2"), coefficients))

    lines[0] = lines[0].replace(CELL, COPY, 1)
    lines[-1] = lines[-1].replace(CELL, COPY, 1)
    return "\n".join(lines) + "\n"
