"""nfet_g5v0d10v5 operating-point tables for the sizer, one .npz a process and temperature."""

import json
import os
import sys
import tempfile
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dramul import spice

FORMAT = 1
DEVICE = spice.DEVICE
PROCESSES = spice.PROCESSES
TEMPERATURES = (-40, 27, 125)
TOP = 3.0
STEP = 0.025

# The kit bins this device in length at 8 to 20.2 um, so the lengths stop at 20 um and share one
# bin around today's 15.75 and 17.5 um. The units are drawn with nf = 1, and the finger widths
# bracket today's 8.75 um unit. The width bins meet at 5 and 7 um. At Vgs = 1.2 V and Vds = 1.5 V
# over the 15 corners, ID/W stepped by up to 0.5 % at 5 um (5 um itself takes the bin above) and
# by less than 0.05 % at 7 um. Vth falls by about 6 mV from 5 to 7 um and is flat above, so 7 um is
# a table width of its own: a line through 5 and 8.75 um read Vth 2.6 mV high at 6.65 um (fs -40 C).
LENGTHS = (10.0, 12.5, 15.0, 17.5, 20.0)
FINGER_WIDTHS = (5.0, 7.0, 8.75, 12.5)

FIELDS = ("id_per_w", "gm_per_id", "gds", "vth", "vdsat", "cgg", "triode_margin", "follower_margin")
UNITS = {
    "id_per_w": "A/um", "gm_per_id": "1/V", "gds": "S", "vth": "V", "vdsat": "V", "cgg": "F",
    "triode_margin": "V", "follower_margin": "V",
}

# ngspice names a saved device current i(...) and a saved voltage v(...) in the raw file
QUANTITIES = {"id": "i({})", "gm": "{}", "gds": "{}", "vth": "v({})", "vdsat": "v({})", "cgg": "{}"}


class TablesError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    process: str
    temperature: float
    vgs: np.ndarray
    vds: np.ndarray
    lengths: tuple
    finger_widths: tuple
    data: dict

    def index(self, length, finger_width, vgs, vds):
        """The array index of one grid point. Points off the grid are refused."""
        return (_position(self.path, "length", self.lengths, length),
                _position(self.path, "finger width", self.finger_widths, finger_width),
                _position(self.path, "vgs", self.vgs, vgs),
                _position(self.path, "vds", self.vds, vds))

    def point(self, field, length, finger_width, vgs, vds):
        if field not in self.data:
            raise TablesError(f"{self.path}: no field {field!r}")
        return float(self.data[field][self.index(length, finger_width, vgs, vds)])


def _position(path, name, values, value):
    matches = np.flatnonzero(np.isclose(np.asarray(values, dtype=float), value, rtol=0, atol=1e-9))
    if matches.size != 1:
        raise TablesError(f"{path}: {name} {value} is not on the table's grid")
    return int(matches[0])


def grid(step=STEP, top=TOP):
    count = round(top / step)
    if count < 1 or abs(count * step - top) > 1e-9:
        raise TablesError(f"the sweep step {step} V does not divide {top} V")
    return np.linspace(0.0, top, count + 1)


def table_name(process, temperature):
    return f"{DEVICE.removeprefix('sky130_fd_pr__')}_{process}_{temperature:g}.npz"


def geometries(lengths=LENGTHS, finger_widths=FINGER_WIDTHS):
    return [(length, width) for length in lengths for width in finger_widths]


# deck

def _instance(index):
    return f"@m.x{index}.m{DEVICE}"


def vector_names(index):
    return {quantity: wrap.format(f"{_instance(index)}[{quantity}]") for quantity, wrap in QUANTITIES.items()}


def deck(process, temperature, lengths, finger_widths, step=STEP):
    lines = [f"{DEVICE} table at {process} {temperature:g} C",
             spice.model_header(process, temperature).rstrip(),
             "Vd d 0 0",
             "Vg g 0 0"]
    saves = ["v(d)", "v(g)"]
    for index, (length, width) in enumerate(geometries(lengths, finger_widths)):
        lines.append(f"X{index} d g 0 0 {DEVICE} L={length:g} W={width:g} nf=1")
        saves += [f"{_instance(index)}[{quantity}]" for quantity in QUANTITIES]
    lines.append(".save " + " ".join(saves))
    # Vd is the inner sweep, so the points come in rows of one Vgs
    lines.append(f".dc Vd 0 {TOP:g} {step:g} Vg 0 {TOP:g} {step:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep(process, temperature, lengths, finger_widths, step=STEP):
    vectors = ["v(d)", "v(g)"]
    for index in range(len(lengths) * len(finger_widths)):
        vectors += vector_names(index).values()
    name = f"{process}_{temperature:g}"
    return spice.Run(name, deck(process, temperature, lengths, finger_widths, step), tuple(vectors))


# raw vectors to table fields

def _surface(run, vectors, name, count):
    values = np.asarray(vectors[name], dtype=float)
    if values.size != count * count:
        raise TablesError(f"run {run.name}: {name} holds {values.size} points, expected {count} x {count}")
    return values.reshape(count, count)


def _check_sweep(run, vectors, voltages):
    count = voltages.size
    drain = _surface(run, vectors, "v(d)", count)
    gate = _surface(run, vectors, "v(g)", count)
    if not (np.allclose(drain, voltages[np.newaxis, :], atol=1e-6)
            and np.allclose(gate, voltages[:, np.newaxis], atol=1e-6)):
        raise TablesError(f"run {run.name}: the swept voltages are not the table's grid in Vgs-major order")


def fields(run, vectors, voltages, lengths, finger_widths):
    """Table fields of one run, each shaped (length, finger width, vgs, vds)."""
    _check_sweep(run, vectors, voltages)
    count = voltages.size
    shape = (len(lengths), len(finger_widths), count, count)
    raw = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for index in range(len(lengths) * len(finger_widths)):
        place = divmod(index, len(finger_widths))
        for quantity, name in vector_names(index).items():
            raw[quantity][place] = _surface(run, vectors, name, count)

    widths = np.asarray(finger_widths, dtype=float)[np.newaxis, :, np.newaxis, np.newaxis]
    vgs = voltages[:, np.newaxis]
    vds = voltages[np.newaxis, :]

    # no current flows at Vds = 0, so gm/ID is left undefined there
    if np.any(raw["id"][..., 1:] <= 0):
        raise TablesError(f"run {run.name}: ID is not positive at a point with Vds above 0, "
                          "so gm/ID is undefined there")
    gm_per_id = np.full(shape, np.nan)
    gm_per_id[..., 1:] = raw["gm"][..., 1:] / raw["id"][..., 1:]

    return {
        "id_per_w": raw["id"] / widths,
        "gm_per_id": gm_per_id,
        "gds": raw["gds"],
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
        "cgg": raw["cgg"],
        "triode_margin": (vgs - raw["vth"]) - vds,
        "follower_margin": vds - raw["vdsat"],
    }


# file

def header(process, temperature, voltages, lengths, finger_widths):
    return {
        "format": FORMAT,
        "device": DEVICE,
        "process": process,
        "temperature": float(temperature),
        "body": "source",
        "fingers": 1,
        "grid": {"start": float(voltages[0]), "stop": float(voltages[-1]), "points": int(voltages.size)},
        "lengths": [float(length) for length in lengths],
        "finger_widths": [float(width) for width in finger_widths],
        "fields": list(FIELDS),
        "units": UNITS,
        "axes": ["length", "finger_width", "vgs", "vds"],
    }


def write_archive(path, head, arrays):
    """Writes arrays and a JSON header to one .npz, whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".npz")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, header=np.array(json.dumps(head, sort_keys=True)), **arrays)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write(path, head, data):
    """Writes one table whole or not at all."""
    write_archive(path, head, {name: np.asarray(data[name], dtype=float) for name in FIELDS})


def _open(path):
    with open(path, "rb") as stream:
        if stream.read(4) != b"PK\x03\x04":
            raise TablesError(f"{path}: not a readable table (it is no .npz archive)")
    try:
        archive = np.load(path, allow_pickle=False)
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TablesError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
    return archive


def _read(path):
    with _open(path) as archive:
        names = set(archive.files)
        if "header" not in names:
            raise TablesError(f"{path}: no header, so this is not a {DEVICE} table")
        missing = [name for name in FIELDS if name not in names]
        if missing:
            raise TablesError(f"{path}: fields {', '.join(missing)} are missing")
        try:
            head = json.loads(str(archive["header"][()]))
            data = {name: archive[name] for name in FIELDS}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TablesError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
    if not isinstance(head, dict):
        raise TablesError(f"{path}: the header is not a table of keys")
    return head, data


def _expect(path, head, key, expected):
    if key not in head:
        raise TablesError(f"{path}: the header has no {key}")
    if head[key] != expected:
        raise TablesError(f"{path}: the header gives {key} {head[key]!r}, expected {expected!r}")


def _axes(path, head):
    try:
        points = int(head["grid"]["points"])
        voltages = np.linspace(float(head["grid"]["start"]), float(head["grid"]["stop"]), points)
        lengths = tuple(float(length) for length in head["lengths"])
        widths = tuple(float(width) for width in head["finger_widths"])
    except (KeyError, TypeError, ValueError) as error:
        raise TablesError(f"{path}: the header's grid or geometry is unreadable ({error})") from None
    if points < 2 or not lengths or not widths:
        raise TablesError(f"{path}: the header gives an empty grid or geometry list")
    return voltages, lengths, widths


def _check_data(path, data, shape):
    for name in FIELDS:
        if data[name].shape != shape:
            raise TablesError(f"{path}: {name} has shape {data[name].shape}, the header gives {shape}")
        values = data[name][..., 1:] if name == "gm_per_id" else data[name]
        if not np.all(np.isfinite(values)):
            raise TablesError(f"{path}: {name} holds values that are not finite")


def load(path, process, temperature, device=DEVICE):
    """Reads one table and checks that it is the device, process and temperature asked for."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"{path}: no such table (make tables writes it)")
    head, data = _read(path)
    _expect(path, head, "format", FORMAT)
    _expect(path, head, "device", device)
    _expect(path, head, "process", process)
    _expect(path, head, "temperature", float(temperature))
    voltages, lengths, widths = _axes(path, head)
    _check_data(path, data, (len(lengths), len(widths), voltages.size, voltages.size))
    return Table(path, process, float(temperature), voltages, voltages, lengths, widths, data)


def load_corner(folder, process, temperature):
    return load(Path(folder) / table_name(process, temperature), process, temperature)


# build

def build(out, processes=PROCESSES, temperatures=TEMPERATURES, lengths=LENGTHS,
          finger_widths=FINGER_WIDTHS, step=STEP, workers=None):
    """Sweeps every process and temperature, writes one table each and returns their paths."""
    out = Path(out)
    voltages = grid(step)
    corners = [(process, temperature) for process in processes for temperature in temperatures]
    runs = [sweep(process, temperature, lengths, finger_widths, step) for process, temperature in corners]
    results = spice.run_all(runs, out / "runs", workers)

    paths = []
    for (process, temperature), run, vectors in zip(corners, runs, results):
        spice.remove_raw(out / "runs" / run.name)
        data = fields(run, vectors, voltages, lengths, finger_widths)
        path = out / table_name(process, temperature)
        write(path, header(process, temperature, voltages, lengths, finger_widths), data)
        paths.append(path)
    return paths


def main(argv=None):
    args = spice.batch_arguments("python -m dramul.tables", "build/tables", argv)
    start = time.monotonic()
    try:
        paths = build(args.out, workers=args.workers)
    except (TablesError, spice.SpiceError) as error:
        print(f"dramul.tables: {error}", file=sys.stderr)
        return 1
    wall, cpu = spice.batch_cost(start)

    sweeps = len(PROCESSES) * len(TEMPERATURES)
    devices = sweeps * len(LENGTHS) * len(FINGER_WIDTHS)
    print(f"dramul.tables: {len(paths)} tables in {args.out}, {sweeps} nested DC sweeps of "
          f"{grid().size} x {grid().size} points over {devices} device geometries, "
          f"{args.workers} workers, {wall:.1f} s wall, {cpu:.1f} s ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
