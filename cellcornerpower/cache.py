import ctypes.util
import hashlib
import json
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import engine, jobs
from .cells import CELL_DIR
from .decks import TEMPLATE_DIR
from .kit import open_kit
from .ngspice import LIBRARY_NAMES

FORMAT = 1
DAMAGED = "damaged"             # folder of entries set aside
LONGEST_LIST = 10_000
PACKAGE = Path(__file__).resolve().parent
SYSTEM_LIBRARY_DIRS = ("/lib", "/usr/lib")


class CacheError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sources:
    """Files and settings that decide a job's figures besides its spec."""
    code: Path                  # every *.py below it
    templates: Path             # every file below it
    cells: Path                 # cell descriptions, NAME.toml
    repository: Path            # base of a description's own netlist
    corners: Path
    cell_netlist: Path
    spiceinit: Path
    models: tuple               # model files and OSDI binaries
    header: Path                # kit Liberty that sets the slew and load grids
    library: Path               # libngspice
    options: str

    @classmethod
    def project(cls, kit=None):
        kit = kit or open_kit()
        return cls(code=PACKAGE, templates=TEMPLATE_DIR, cells=CELL_DIR, repository=engine.REPOSITORY,
                   corners=jobs.CORNERS, cell_netlist=kit.cell_netlist, spiceinit=kit.spiceinit,
                   models=tuple(kit.model_files()), header=kit.liberty(), library=find_library(),
                   options=engine.SPICE_OPTIONS)


# LIBNGSPICE

def _registered_libraries():
    program = shutil.which("ldconfig") or next(
        (path for path in ("/sbin/ldconfig", "/usr/sbin/ldconfig") if os.path.isfile(path)), None)
    if program is None:
        return {}
    listing = subprocess.run([program, "-p"], capture_output=True, text=True, check=False).stdout
    found = {}
    for line in listing.splitlines():
        name, arrow, path = line.strip().partition(" => ")
        if arrow:
            found.setdefault(name.split(" (")[0], []).append(path.strip())
    return found


def find_library():
    """Path of the libngspice that the session loads, found in the loader's order without loading it."""
    names = list(LIBRARY_NAMES)
    fallback = ctypes.util.find_library("ngspice")
    if fallback:
        names.append(fallback)
    registered = _registered_libraries()
    searched = [folder for folder in os.environ.get("LD_LIBRARY_PATH", "").split(":") if folder]
    for name in names:
        if "/" in name:
            candidates = [Path(name)]
        else:
            candidates = [Path(folder) / name for folder in searched]
            candidates += [Path(path) for path in registered.get(name, [])]
            candidates += [Path(folder) / name for folder in SYSTEM_LIBRARY_DIRS]
        for candidate in candidates:
            if candidate.is_file():
                return candidate.resolve()
    raise CacheError(f"libngspice not found as {', '.join(names)}, so no cache key can be made")


# KEY

def canonical(value):
    return json.dumps(value, sort_keys=True, separators=(",", ":"), ensure_ascii=True)


def _sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _read(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise CacheError(f"cache key: cannot read {path} ({error.strerror})") from error


def _digest(path):
    return hashlib.sha256(_read(path)).hexdigest()


# Modules and templates that schedule jobs, write files from their results or render decks of checks that are
# not cached; a job's figures do not depend on them.
OUTSIDE_KEY = {"booking.py", "build.py", "cli.py", "liberty.py", "report.py", "cache.py", "benchmark.py",
               "searchbench.py", "library.lib.j2", "timed_paths.sp.j2"}


def _tree(folder, pattern):
    folder = Path(folder)
    if not folder.is_dir():
        raise CacheError(f"cache key: {folder} is not a folder")
    files = sorted(path for path in folder.rglob(pattern) if path.is_file() and "__pycache__" not in path.parts
                   and path.name not in OUTSIDE_KEY)
    return {path.relative_to(folder).as_posix(): _digest(path) for path in files}


def shared_digest(sources):
    """Digest of the inputs that every job shares: code, templates, corners, kit, simulator and options."""
    material = {
        "format": FORMAT,
        "code": _tree(sources.code, "*.py"),
        "templates": _tree(sources.templates, "*"),
        "corners": _digest(sources.corners),
        "kit": {"cell_netlist": _digest(sources.cell_netlist), "spiceinit": _digest(sources.spiceinit),
                "models": [_digest(path) for path in sources.models], "header": _digest(sources.header)},
        "library": _digest(sources.library),
        "options": sources.options,
    }
    return _sha(canonical(material))


def cell_digest(sources, name):
    """Digests of a cell description and of the netlist it names, if any."""
    description = Path(sources.cells) / f"{name}.toml"
    content = _read(description)
    try:
        netlist = tomllib.loads(content.decode()).get("netlist")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CacheError(f"cache key: cannot parse {description} ({error})") from error
    return {"description": hashlib.sha256(content).hexdigest(),
            "netlist": _digest(Path(sources.repository) / netlist) if netlist else None}


def _combine(spec, cell, shared):
    return _sha(canonical({"spec": spec, "cell": cell, "shared": shared}))


def key(spec, sources):
    """Cache key of one job spec, inputs included."""
    return _combine(spec, cell_digest(sources, spec["cell"]), shared_digest(sources))


# ENTRIES

def _check_lists(value, where="result"):
    if isinstance(value, dict):
        for name, item in value.items():
            _check_lists(item, f"{where}[{name!r}]")
    elif isinstance(value, (list, tuple)):
        if len(value) > LONGEST_LIST:
            raise CacheError(f"refusing to cache {where}: {len(value)} values, a waveform rather than a figure")
        for index, item in enumerate(value):
            _check_lists(item, f"{where}[{index}]")


def write_entry(folder, digest, result):
    """Write FOLDER/DIGEST.json through a temporary file in the same folder."""
    _check_lists(result)
    text = json.dumps({"format": FORMAT, "key": digest, "result": result}, indent=1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{digest}.json"
    temporary = folder / f".{digest}.{os.getpid()}.tmp"
    try:
        with open(temporary, "x") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def read_entry(path):
    """The result held by an entry, or None if there is no entry; a damaged entry raises CacheError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as error:
        raise CacheError(f"cache entry {path} cannot be read ({error})") from error
    try:
        entry = json.loads(text)
    except ValueError as error:
        raise CacheError(f"cache entry {path} is not valid JSON ({error})") from error
    if not isinstance(entry, dict) or entry.get("key") != path.stem:
        stored = entry.get("key") if isinstance(entry, dict) else None
        raise CacheError(f"cache entry {path} holds key {stored!r}, not its file name")
    if entry.get("format") != FORMAT:
        raise CacheError(f"cache entry {path} has format {entry.get('format')!r}, not {FORMAT}")
    if not isinstance(entry.get("result"), dict):
        raise CacheError(f"cache entry {path} holds no result")
    return entry["result"]


class Cache:
    """Results of finished jobs in build/cache under the build root, one KEY.json each."""

    def __init__(self, root, sources=None, refresh=False):
        self.folder = Path(root) / "build" / "cache"
        self.sources = sources or Sources.project()
        self.refresh = refresh
        self.shared = shared_digest(self.sources)
        self._cells = {}

    def key(self, spec):
        name = spec["cell"]
        if name not in self._cells:
            self._cells[name] = cell_digest(self.sources, name)
        return _combine(spec, self._cells[name], self.shared)

    def path(self, spec):
        return self.folder / f"{self.key(spec)}.json"

    def load(self, spec):
        """The stored result of spec, or None on a miss; a refreshing cache misses every time. A damaged entry
        is moved aside, with one line saying so, and misses."""
        if self.refresh:
            return None
        path = self.path(spec)
        try:
            return read_entry(path)
        except CacheError as error:
            aside = self.set_aside(path, error)
            print(f"cache: {error}; moved to {aside}, and the job runs again", flush=True)
            return None

    def set_aside(self, path, error):
        """Move a damaged entry into the damaged folder under a free name; it is kept for a look, not deleted."""
        folder = self.folder / DAMAGED
        number = 0
        while (folder / f"{path.stem}-{number}.json").exists():
            number += 1
        aside = folder / f"{path.stem}-{number}.json"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            os.replace(path, aside)
        except OSError as moving:
            raise CacheError(f"{error}, and it cannot be moved aside ({moving.strerror}); remove it") from moving
        return aside

    def save(self, spec, result):
        return write_entry(self.folder, self.key(spec), result)
