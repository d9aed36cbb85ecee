import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..spice.deck import OPTIONS, number, render

NM = 1e-9
POLARITY = {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__special_nfet_01v8": "nmos",
            "sky130_fd_pr__pfet_01v8_hvt": "pmos"}
PARAMETER = {"nmos": "tiskew_dl_nmos", "pmos": "tiskew_dl_pmos"}
POLARITIES = ("nmos", "pmos")
GRID_NM = (-30, -20, -10, 0, 10, 20, 30)

INCLUDE = re.compile(r"^(\s*\.(include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
XL = re.compile(r"(\bxl\s*=\s*)(\S+)", re.I)


class ModelError(Exception):
    pass


# length-offset copies

def _section(lines, section, path):
    start = [number for number, line in enumerate(lines) if re.fullmatch(rf"\s*\.lib\s+{re.escape(section)}\s*", line, re.I)]
    end = [number for number, line in enumerate(lines) if re.fullmatch(rf"\s*\.endl(\s+{re.escape(section)})?\s*", line, re.I)]
    if len(start) != 1:
        raise ModelError(f"{path}: {len(start)} sections named {section}")
    after = [number for number in end if number > start[0]]
    if not after:
        raise ModelError(f"{path}: section {section} has no .endl")
    return lines[start[0] + 1:after[0]]


class _Copier:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.found = {}            # model name: (file, bins)

    def copy(self, path, section=None):
        """The path to include in place of the kit's file: the file itself, or a copy where it or a file it pulls in
        defines one of the offset models."""
        path = Path(path).resolve()
        try:
            lines = path.read_text(errors="replace").splitlines()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        if section is not None:
            lines = _section(lines, section, path)
        changed, out, inside, bins, offsets = False, [], None, 0, 0
        for line in lines:
            included = self.include(line, path)
            if included is not None:
                out.append(included[0])
                changed |= included[1]
                continue
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt" and len(words) > 1 and words[1].lower() in POLARITY:
                inside, bins, offsets = words[1].lower(), 0, 0
            elif head == ".ends" and inside:
                if bins == 0 or offsets != bins:
                    raise ModelError(f"{path}: {inside} has {bins} model bins and {offsets} xl parameters")
                if inside in self.found:
                    raise ModelError(f"{inside} is defined in {self.found[inside][0]} and again in {path}")
                self.found[inside] = (path, bins)
                inside = None
            elif inside and head == ".model":
                bins += 1
            elif inside and XL.search(line):
                line = XL.sub(lambda value: self._offset(value, inside, path), line)
                offsets += 1
                changed = True
            out.append(line)
        if inside:
            raise ModelError(f"{path}: {inside} has no .ends")
        if not changed:
            return path
        digest = hashlib.sha256(str(path).encode()).hexdigest()[:12]
        copied = self.folder / f"{path.stem}.{digest}.spice"
        _write(copied, "\n".join(out) + "\n")
        return copied

    def include(self, line, path):
        """An include line of a file, pointed at the file or its copy, and whether it is a copy; None for any other
        line."""
        match = INCLUDE.match(line)
        if not match or (match[2].lower() == "lib" and not match[4].strip()):
            return None
        name = match[3].strip("\"'")
        included = path.parent / name
        if not included.exists():
            raise ModelError(f"{path} includes {name}, which does not exist")
        inner = (match[4].strip() or None) if match[2].lower() == "lib" else None
        target = self.copy(included, inner)
        return f'{match[1]}"{target}"{" " + inner if inner else ""}', target != included.resolve()

    @staticmethod
    def _offset(match, model, path):
        if float(kit.spice_number(match[2], f"{path}: xl of {model}")) != 0.0:
            raise ModelError(f"{path}: {model} sets xl = {match[2]}, which the length offset would replace")
        return f"{match[1]}{{{PARAMETER[POLARITY[model]]}}}"


def _write(path, text):
    # an unchanged copy keeps its time stamp, so the cache's tree hashes are not read again
    if path.exists() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def offset_library(models: Path, section: str, folder: Path) -> Path:
    """A library file whose section holds the kit's models, with the XL of every bin of the three device models
    taken from the deck parameters tiskew_dl_nmos and tiskew_dl_pmos (metres, both zero unless altered)."""
    folder = Path(folder).resolve()
    copier = _Copier(folder)
    body = []
    models = Path(models).resolve()
    lines = _section(models.read_text(errors="replace").splitlines(), section, models)
    for line in lines:
        included = copier.include(line, models)
        body.append(line if included is None else included[0])
    missing = sorted(set(POLARITY) - set(copier.found))
    if missing:
        raise ModelError(f"section {section} of {models} defines no {', '.join(missing)}")
    path = folder / f"offset.{section}.lib.spice"
    text = "\n".join([f"* tiskew length-offset copy of section {section} of {models}, made at run time",
                      f".lib {section}", ".param tiskew_dl_nmos=0 tiskew_dl_pmos=0", *body, f".endl {section}"]) + "\n"
    _write(path, text)
    return path


def offset_lines(dl_nmos, dl_pmos):
    """Control lines that set both offsets, in metres, for the next reset."""
    return [f"alterparam tiskew_dl_nmos = {number(dl_nmos)}", f"alterparam tiskew_dl_pmos = {number(dl_pmos)}"]


# model range

@dataclass(frozen=True)
class Geometry:
    model: str
    width: float     # µm
    length: float    # µm

    @property
    def polarity(self):
        return POLARITY[self.model]

    @property
    def label(self):
        return f"{self.model.removeprefix('sky130_fd_pr__')} W {self.width:g} µm"


def geometries(devices) -> list[Geometry]:
    """Every distinct model, width and length of a cell's transistors."""
    found = set()
    for device in devices:
        model = device.model.lower()
        if model not in POLARITY:
            raise ModelError(f"{device.instance}: {device.model} is none of the offset models {', '.join(POLARITY)}")
        for name, value in (("width", device.width), ("length", device.length)):
            if value is None or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{device.instance}: {device.model} has no usable {name} ({value})")
        found.add(Geometry(model, device.width, device.length))
    if not found:
        raise ModelError("no transistors to check")
    return sorted(found, key=lambda geometry: (geometry.polarity, geometry.model, geometry.width, geometry.length))


def range_key(polarity, offset_nm):
    return f"range/{polarity}/{offset_nm:+d}"


def range_deck(cell, geometries_, conditions, library, section, grid=GRID_NM):
    """One operating point of every geometry at each grid offset of each polarity in turn, the other at zero, with
    gate and drain at the full supply."""
    devices, measurements = [], []
    for number_, geometry in enumerate(geometries_):
        if geometry.polarity == "nmos":
            devices += [f"vdrain{number_} drain{number_} 0 {{vdd}}",
                        f"xdevice{number_} drain{number_} vsupply 0 0 {geometry.model} "
                        f"w={geometry.width:g} l={geometry.length:g}"]
        else:
            devices += [f"vdrain{number_} drain{number_} 0 0",
                        f"xdevice{number_} drain{number_} 0 vsupply vsupply {geometry.model} "
                        f"w={geometry.width:g} l={geometry.length:g}"]
    keys = []
    for polarity in POLARITIES:
        for offset in grid:
            key = range_key(polarity, offset)
            keys.append(key)
            values = {"nmos": 0.0, "pmos": 0.0} | {polarity: offset * NM}
            currents = " ".join(f"i{number_}=$&current{number_}" for number_ in range(len(geometries_)))
            measurements += [f'echo "tiskew {key} begin=1"', *offset_lines(values["nmos"], values["pmos"]),
                             'set tiskew_before = "$curplot"', "reset", "op", 'set tiskew_after = "$curplot"',
                             'strcmp tiskew_same "$tiskew_before" "$tiskew_after"',
                             "if $tiskew_same = 0", f'echo "tiskew {key} void=1"', "else",
                             *[f"let current{number_} = abs(i(vdrain{number_}))" for number_ in range(len(geometries_))],
                             f'echo "tiskew {key} {currents}"', "end"]
    text = render("range.sp", cell=cell, models=str(library), section=section, options=OPTIONS,
                  temperature=number(conditions.temperature), voltage=number(conditions.voltage),
                  devices="\n".join(devices), measurements="\n".join(measurements))
    return text, keys


@dataclass
class Interval:
    polarity: str
    low: int                      # nm
    high: int
    outside: dict = field(default_factory=dict)    # offset nm: reason

    def __contains__(self, offset_nm):
        return self.low <= offset_nm <= self.high


def valid_interval(polarity, geometries_, results, grid=GRID_NM):
    """The offsets out to which every geometry of one polarity runs and its saturation current rises as the channel
    shortens and falls as it lengthens, each step against the one nearer zero. results maps an offset in nm to the
    list of currents or to the reason it gave none."""
    if 0 not in grid:
        raise ModelError("the offset grid has no zero")
    members = [number_ for number_, geometry in enumerate(geometries_) if geometry.polarity == polarity]
    if not members:
        raise ModelError(f"no {polarity} geometry to check")
    for offset in grid:
        if offset not in results:
            raise ModelError(f"{polarity}: no result at {offset:+d} nm")
    if isinstance(results[0], str):
        raise ModelError(f"{polarity}: the nominal point gave no currents ({results[0]})")
    interval = Interval(polarity, 0, 0)
    for direction in (-1, 1):
        side = sorted((offset for offset in grid if offset * direction > 0), key=abs)
        previous, stopped = 0, None
        for offset in side:
            reason = _step_reason(polarity, geometries_, members, results, offset, previous, direction)
            if reason is None and stopped is None:
                if direction < 0:
                    interval.low = offset
                else:
                    interval.high = offset
            elif reason is None:
                interval.outside[offset] = f"beyond {stopped:+d} nm"
            else:
                interval.outside[offset] = reason
                stopped = offset if stopped is None else stopped
            previous = offset
    return interval


def _step_reason(polarity, geometries_, members, results, offset, previous, direction):
    """Why one offset is outside the models, judged against its neighbour nearer zero, or None."""
    found = results[offset]
    if isinstance(found, str):
        return f"ngspice stops ({found})"
    before_all = results[previous]
    if isinstance(before_all, str):
        return None
    for number_ in members:
        now, before = found[number_], before_all[number_]
        if not (math.isfinite(now) and math.isfinite(before)):
            raise ModelError(f"{polarity} {geometries_[number_].label}: no current at {offset:+d} nm")
        # shortening must raise the current and lengthening lower it
        if (direction < 0 and not now > before) or (direction > 0 and not now < before):
            sense = "does not rise as the channel shortens" if direction < 0 else "does not fall as the channel lengthens"
            return (f"the saturation current of {geometries_[number_].label} {sense} "
                    f"({now * 1e6:.2f} µA at {offset:+d} nm against {before * 1e6:.2f} µA at {previous:+d} nm)").replace("+0 nm", "0 nm")
    return None


def read_range(geometries_, measurements, grid=GRID_NM):
    """Valid interval of each polarity from the parsed results of the range deck."""
    intervals = {}
    for polarity in POLARITIES:
        results = {}
        for offset in grid:
            measurement = measurements.get(range_key(polarity, offset))
            if measurement is None:
                raise ModelError(f"the range run has no result at {polarity} {offset:+d} nm")
            if measurement.void:
                fatal = [note for note in measurement.notes if "Fatal" in note or "not positive" in note]
                results[offset] = fatal[0] if fatal else "no operating point"
                continue
            currents = []
            for number_ in range(len(geometries_)):
                text = measurement.fields.get(f"i{number_}")
                if text is None:
                    raise ModelError(f"the range run has no current of {geometries_[number_].label} at "
                                     f"{polarity} {offset:+d} nm")
                currents.append(float(text))
            results[offset] = currents
        intervals[polarity] = valid_interval(polarity, geometries_, results, grid)
    return intervals
