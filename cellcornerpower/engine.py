import hashlib
import os
import shutil
from pathlib import Path

from . import decks
from .drivers import BUFFER_CELLS, SIDE_RUNG, Driver
from .kit import open_kit, read_subcircuits
from .ngspice import Session, SpiceError

FIXTURE_CELLS = ["sg13g2_inv_1"]
REPOSITORY = Path(__file__).resolve().parent.parent
TRAN_STEP = 50e-12          # largest step; with the tolerances below the error control places the steps on edges
# gear: the trapezoidal rule rings in static holds; chgtol and trtol: the default charge tolerance lets the step
# run over fast edges of femtofarad nodes. Measurements in doc/method.md.
SPICE_OPTIONS = "method=gear chgtol=1e-17 trtol=1"

_state = {"session": None, "netlists": {}}


def worker_dir(root, number):
    return Path(root) / "build" / "run" / f"worker-{number}"


def start_worker(root, number, kit_name=None, kit_root=None):
    kit = open_kit(kit_name, kit_root)
    folder = worker_dir(root, number)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    _state.update(kit=kit, folder=folder, root=Path(root).resolve())
    _state["session"] = Session(folder)
    return _state["session"]


def ensure_worker(root, number):
    """The session of this process, started in a run folder under root if there is none yet; libngspice holds
    one circuit database a process, so a second start would break the first."""
    return _state["session"] or start_worker(root, number)


def session():
    if _state["session"] is None:
        start_worker(os.environ.get("CCP_ROOT", os.getcwd()), os.getpid())
    return _state["session"]


def stage_netlist(cell_names, extra=None):
    """Copy the named subcircuits from the kit netlist (or a test netlist) into the run folder."""
    kit = _state["kit"]
    names = sorted(set(cell_names) | set(BUFFER_CELLS) | set(FIXTURE_CELLS))
    own = set(cell_names) if extra else set()
    found = read_subcircuits(kit.cell_netlist, [name for name in names if name not in own])
    if extra:
        found.update(read_subcircuits(extra, own))
    text = "\n\n".join(found[name][1] for name in names) + "\n"
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = _state["folder"] / f"stage-{digest}.spice"
    if not path.exists():
        temporary = path.with_suffix(".tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path.name, {name: ports for name, (ports, _) in found.items()}


def cell_ports(cell, ports):
    mapping = {"VDD": "vdd_cell", "VSS": "0"}
    return [mapping.get(port, port.lower()) for port in ports]


def render_sequence(cell, corner, sequence, drivers, loads, spacing, title, probes=(), moving=None):
    """Deck of one step sequence; moving = (step index, pin) shifts that edge by the parameter shift."""
    extra = cell.raw.get("netlist")
    netlist, ports = stage_netlist([cell.name], REPOSITORY / extra if extra else None)
    steps = sequence.all_steps
    driver_lines = []
    params = {}
    for pin in cell.inputs:
        driver = drivers.get(pin) or Driver(SIDE_RUNG, 0.0)
        shift = (moving[0], "shift") if moving and moving[1] == pin else None
        driver_lines.append({"name": pin, "pwl": decks.pwl(sequence, pin, moving=shift),
                             "rung": driver.subckt, "rung_count": driver.count, "pre": driver.pre})
        params[f"cs_{pin.lower()}"] = f"{driver.cs:.6e}"
    for pin in cell.outputs:
        params[f"cl_{pin.lower()}"] = f"{loads[pin]:.6e}"
    if moving:
        params["shift"] = "0"
    text = decks.render("switching.sp.j2", cell=cell, corner=corner, title=title, netlist=netlist,
                        options=SPICE_OPTIONS, spacing=f"{spacing:.6e}", lead=f"{decks.LEAD:.6e}",
                        source_ramp=f"{decks.SOURCE_RAMP:.6e}", params=params, drivers=driver_lines,
                        outputs=cell.outputs, ports=cell_ports(cell, ports[cell.name]),
                        probes=[f"xdut.{node}" for node in probes])
    return text


def simulate(deck, spacing, units, params=None, loaded=None, step=None, hold=0.0):
    """Load the deck unless it is the one loaded, then run one transient over all steps."""
    spice = session()
    if loaded is None or loaded.get("deck") != deck:
        spice.load(deck)
        if loaded is not None:
            loaded["deck"] = deck
    values = dict(params or {})
    values["sp"] = spacing
    stop = decks.LEAD + units * spacing + hold
    return spice.run(f"tran {step or TRAN_STEP:.3e} {stop:.6e}", values)


__all__ = ["SpiceError", "session", "start_worker", "render_sequence", "simulate", "stage_netlist"]
