import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"
HEADER_CORNER = "typ_1p20V_25C"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def base(self):
        return self.root / self.name

    @property
    def models(self):
        return self.base / "libs.tech/ngspice/models"

    @property
    def corner_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def spiceinit(self):
        return self.base / "libs.tech/ngspice/.spiceinit"

    @property
    def osdi(self):
        return [self.base / "libs.tech/ngspice/osdi" / name for name in OSDI_FILES]

    @property
    def cell_netlist(self):
        return self.base / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    def liberty(self, corner=HEADER_CORNER):
        return self.base / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

    def model_files(self):
        """Files that ngspice reads for the lv MOS corners, for the cache key."""
        return [self.corner_lib, self.models / "sg13g2_moslv_mod.lib", self.models / "sg13g2_moslv_parm.lib",
                self.models / "sg13g2_moslv_stat.lib", self.spiceinit, *self.osdi]


def open_kit(name=None, root=None):
    """Check the kit and set PDK and PDK_ROOT for libngspice, whatever the shell had."""
    name = name or KIT_NAME
    root = Path(root or os.environ.get("PDK_ROOT") or DEFAULT_ROOT)
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported; only {KIT_NAME} is characterised")
    kit = Kit(name, root)
    if not kit.base.is_dir():
        raise KitError(f"kit root {kit.base} does not exist")
    for path in [kit.corner_lib, kit.spiceinit, kit.cell_netlist, kit.liberty(), *kit.osdi]:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    shell = os.environ.get("PDK")
    if shell and shell != KIT_NAME:
        print(f"kit: fixed to {KIT_NAME}; PDK={shell} in the shell is ignored", file=sys.stderr)
    os.environ["PDK"] = name
    os.environ["PDK_ROOT"] = str(root)
    return kit


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def read_subcircuits(netlist_path, names):
    """Return {name: (ports, text)} for the named subcircuits of a kit netlist."""
    wanted = set(names)
    found = {}
    current = None
    body = []
    for line in Path(netlist_path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1) in wanted:
            current = match.group(1)
            body = [line]
            continue
        if current:
            body.append(line)
            if line.strip().lower().startswith(".ends"):
                found[current] = (SUBCKT.match(body[0]).group(2).split(), "\n".join(body))
                current = None
    missing = wanted - set(found)
    if missing:
        raise KitError(f"subcircuits not in {netlist_path}: {', '.join(sorted(missing))}")
    return found
