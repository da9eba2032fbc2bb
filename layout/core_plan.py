#!/usr/bin/env python3

import argparse
from collections import Counter
import math
import os
import sys
from pathlib import Path

CELL = "viogap_core"
RING = ["nw", "n", "ne", "e", "se", "s", "sw", "w"]
RING_OFFSETS = {"nw": (-1, 1), "n": (0, 1), "ne": (1, 1), "e": (1, 0),
                "se": (1, -1), "s": (0, -1), "sw": (-1, -1), "w": (-1, 0)}
TERMINALS = {"npn13G2": ["c", "b", "e", "s"], "rhigh": ["p", "m", "body"],
             "sg13_hv_nmos": ["d", "g", "s", "b"], "sg13_hv_pmos": ["d", "g", "s", "b"],
             "cap_cmim": ["p", "m"]}
NPN_PITCH = 6.56                 # um, an Nx=1 npn13G2 cell
NPN_EMITTER_PITCH = 1.85         # um added by each further emitter
RESISTOR_PITCH = 5.7             # um, a 4.5 um wide rhigh with its gap
RING_WIDTH = 0.5                 # um, Activ ring of the kit's npn13G2
DUMMY = "vss"


class PlanError(Exception):
    pass


class Device:
    def __init__(self, name, model, nets, params, origin=None):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.origin = origin or name

    def size(self):
        if self.model == "npn13G2":
            return ("npn", int(float(self.params.get("Nx", "1"))))
        if self.model in ("rhigh", "cap_cmim"):
            return (self.model, self.params["w"], self.params["l"])
        return (self.model, self.params["w"], self.params["l"], self.params.get("ng", "1"))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PlanError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PlanError(f"nested .subckt {words[1]}")
            current = words[1]
            subcircuits[current] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise PlanError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(words)
    if current is not None:
        raise PlanError(f".subckt {current} has no .ends")
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    mapping = mapping or {}
    devices = []
    for words in subcircuits[name]["lines"]:
        if words[0][0] not in "xX":
            raise PlanError(f"{words[0]}: only subcircuit instances are drawn")
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, nodes = nodes[-1], nodes[:-1]
        nets = [mapping.get(node, prefix + node) for node in nodes]
        instance = prefix + words[0][1:]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(nets):
                raise PlanError(f"{words[0]}: {len(nets)} nodes for {len(ports)} ports of {model}")
            devices += flatten(subcircuits, model, instance + "_", dict(zip(ports, nets)))
        elif model in TERMINALS:
            if len(nets) != len(TERMINALS[model]):
                raise PlanError(f"{words[0]}: {len(nets)} nodes for {model}")
            if "m" in params and params["m"] != "1":
                raise PlanError(f"{words[0]}: m={params['m']}, repeat the instance instead")
            devices.append(Device(instance, model, dict(zip(TERMINALS[model], nets)), params))
        else:
            raise PlanError(f"{words[0]}: unknown device {model}")
    return devices


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path} is missing; run make netlists")
    subcircuits = read_subcircuits(path.read_text())
    if CELL not in subcircuits:
        raise PlanError(f"no .subckt {CELL} in {path}")
    devices = flatten(subcircuits, CELL)
    if not devices:
        raise PlanError(f"{CELL} holds no devices")
    return subcircuits[CELL]["ports"], devices


def by_prefix(devices, prefix):
    found = [d for d in devices if d.name.startswith(prefix)]
    return sorted(found, key=lambda d: int(d.name[len(prefix):]))


def tile_columns(tiles):
    # Tiles are wider than they are tall in rows with their channel, so the grid leans to more columns.
    divisors = [c for c in range(1, tiles + 1) if tiles % c == 0]
    return min(divisors, key=lambda c: abs(c - math.sqrt(1.35 * tiles)))


def pair_grid(devices):
    """Unit grid of the pair array, bottom row first, with its dummy ring; None is a dummy."""
    q1 = by_prefix(devices, "Q1_")
    q2 = by_prefix(devices, "Q2_")
    if not q1 or len(q2) != len(RING) * len(q1):
        raise PlanError(f"pair array needs eight Q2 per Q1, found {len(q1)} and {len(q2)}")
    columns = tile_columns(len(q1))
    rows = len(q1) // columns
    grid = [[None] * (3 * columns + 2) for _ in range(3 * rows + 2)]
    for tile, unit in enumerate(q1):
        # Tiles run row major from the top, as the schematic lists them.
        row = 3 * (rows - 1 - tile // columns) + 2
        column = 3 * (tile % columns) + 2
        grid[row][column] = unit
        for slot, place in enumerate(RING):
            dx, dy = RING_OFFSETS[place]
            grid[row + dy][column + dx] = q2[len(RING) * tile + slot]
    return grid


def centroid(grid, prefix):
    points = [(c, r) for r, line in enumerate(grid) for c, unit in enumerate(line)
              if unit is not None and unit.name.startswith(prefix)]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def spread(chains):
    """Interleave resistor chains so that each is spread evenly along one line."""
    keyed = []
    for units in chains:
        for k, unit in enumerate(units):
            keyed.append(((k + 0.5) / len(units), -len(units), unit))
    keyed.sort(key=lambda item: (item[0], item[1]))
    return [item[2] for item in keyed]


def row_capacity(width, pitch):
    return max(1, int(width // pitch))


def balanced(units, capacity):
    """Split units into the fewest rows of at most capacity, of nearly equal length."""
    count = -(-len(units) // capacity)
    size = -(-len(units) // count)
    return [units[start:start + size] for start in range(0, len(units), size)]


def resistor_rows(devices, width):
    groups = {}
    for device in devices:
        if device.model == "rhigh":
            groups.setdefault(device.size(), []).append(device)
    rows = []
    for size, units in sorted(groups.items(), key=lambda item: float(item[0][2])):
        chains = {}
        for unit in units:
            chains.setdefault(unit.name.rsplit("_", 1)[0], []).append(unit)
        order = spread([sorted(c, key=lambda d: int(d.name.rsplit("_", 1)[1])) for c in chains.values()])
        for line in balanced(order, row_capacity(width, RESISTOR_PITCH) - 2):
            rows.append({"kind": "rhigh", "size": size, "units": [None] + line + [None]})
    return rows


def fingers(device):
    """A MOS device of ng fingers as ng devices of one finger, which LVS merges back."""
    count = int(device.params.get("ng", "1"))
    if count == 1:
        return [device]
    width = float(si(device.params["w"])) / count
    params = dict(device.params, w=f"{width:.4g}u", ng="1")
    return [Device(f"{device.name}_{k}", device.model, device.nets, params, device.name) for k in range(count)]


def compensation_rows(devices, width):
    leak = by_prefix(devices, "QL_")
    rows = []
    if leak:
        pitch = NPN_PITCH + NPN_EMITTER_PITCH * (leak[0].size()[1] - 1)
        rows = [{"kind": "npn", "units": line} for line in balanced(leak, row_capacity(width, pitch))]
    pair_and_leak = ("Q1_", "Q2_", "QL_")
    others = [d for d in devices if d.model == "npn13G2" and not d.name.startswith(pair_and_leak)]
    mos = [finger for d in devices if d.model.startswith("sg13_hv_") for finger in fingers(d)]
    if others:
        rows.append({"kind": "npn", "units": others})
    if mos:
        rows.append({"kind": "mos", "units": mos})
    caps = [d for d in devices if d.model == "cap_cmim"]
    if caps:
        rows.append({"kind": "cap", "units": caps})
    return rows


def plan(devices):
    grid = pair_grid(devices)
    width = len(grid[0]) * NPN_PITCH
    rows = [{"kind": "npn", "units": line} for line in grid]
    rows += resistor_rows(devices, width)
    rows += compensation_rows(devices, width)
    placed = Counter(u.origin for row in rows for u in row["units"] if u is not None)
    missing = sorted(d.name for d in devices if d.name not in placed)
    if missing:
        raise PlanError(f"no place for {' '.join(missing)}")
    twice = sorted(d.name for d in devices if placed[d.name] != int(d.params.get("ng", "1")))
    if twice:
        raise PlanError(f"placed more than once: {' '.join(twice)}")
    return rows


def dummy_like(row):
    """A dummy has the size of its row's units and every terminal on vss."""
    model = {"npn": "npn13G2", "rhigh": "rhigh"}[row["kind"]]
    if row["kind"] == "npn":
        params = {"Nx": "1"}
    else:
        params = {"w": row["size"][1], "l": row["size"][2]}
    return Device("dummy", model, {t: DUMMY for t in TERMINALS[model]}, params)


def tcl_device(device):
    size = device.size()
    if size[0] == "npn":
        cell = f"npn13G2_nx{size[1]}"
        params = ""
    elif size[0] == "rhigh":
        cell = "rhigh"
        params = f"w {si(size[1])} l {si(size[2])}"
    elif size[0] == "cap_cmim":
        cell = plate_name(size)
        params = ""
    else:
        cell = size[0]
        params = f"w {si(size[1])} l {si(size[2])} nf {size[3]}"
    nets = " ".join(f"{t} {n}" for t, n in device.nets.items())
    return f"{{{device.name} {cell} {{{params}}} {{{nets}}}}}"


def plate_name(size):
    return f"cap_cmim_{si(size[1])}x{si(size[2])}".replace(".", "p")


def si(value):
    """Metres or a suffixed number as micrometres, for Magic's generators."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = value.lower()
    if text[-1] in scale:
        return f"{float(text[:-1]) * scale[text[-1]]:.4g}"
    return f"{float(text) * 1e6:.4g}"


def collector_pair(devices):
    """Collector nets of Q2 and Q1, in the order their tracks take from the bottom of a channel."""
    return [by_prefix(devices, prefix)[0].nets["c"] for prefix in ("Q2_", "Q1_")]


def write_tcl(ports, rows, pair, target):
    lines = [f"set ports {{{' '.join(ports)}}}", f"set dummy_net {DUMMY}",
             f"set collector_pair {{{' '.join(pair)}}}", "set rows {"]
    for row in rows:
        units = [tcl_device(u if u is not None else dummy_like(row)) for u in row["units"]]
        lines.append(f"  {{{row['kind']} {{{' '.join(units)}}}}}")
    lines.append("}")
    sizes = sorted({u.size()[1] for row in rows for u in row["units"] if u is not None and u.model == "npn13G2"} | {1})
    lines.append(f"set npn_sizes {{{' '.join(str(s) for s in sizes)}}}")
    Path(target).write_text("\n".join(lines) + "\n")
    plates = sorted({u.size() for row in rows for u in row["units"] if u is not None and u.model == "cap_cmim"})
    return sizes, plates


# EXTRACTED NETLIST
SUMMED = ("w", "ad", "as", "pd", "ps")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def device_key(model, nodes):
    """Model and nets of a device, with drain and source (or the two heads) in either order."""
    model = model.lower()
    if model.startswith("sg13_hv_"):
        return (model, tuple(sorted(nodes[0:3:2])), nodes[1], nodes[3])
    if model == "rhigh":
        return (model, tuple(sorted(nodes[:2])), nodes[2])
    return (model, tuple(nodes))


def extracted_device(line):
    words = line.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], nodes[:-1], nodes[-1], params


def merged_line(device, fingers_found):
    """One line for a schematic device, in its own node order, from the extracted fingers that make it up."""
    _, _, model, params = extracted_device(fingers_found[0])
    params = dict(params)
    for key in SUMMED:
        if key in params and len(fingers_found) > 1:
            params[key] = f"{sum(spice_number(extracted_device(f)[3][key]) for f in fingers_found):.6g}"
    if len(fingers_found) > 1:
        params["ng"] = str(len(fingers_found))
    nodes = " ".join(device.nets[t] for t in TERMINALS[device.model])
    return f"X{device.name} {nodes} {model} " + " ".join(f"{k}={v}" for k, v in params.items())


def name_extracted(text, devices):
    """Give the extracted core the schematic's instance names where the nets tell devices apart.

    Benches probe devices by name (Qgain, the fold output), so each schematic device takes an extracted one of the
    same model and nets, and a device of ng fingers takes ng of them merged back into one line. The devices that the
    schematic lists ahead of its first npn13G2 lead the core, as there, because the ss_cold operating point depends on
    it. Dummies, whose terminals all sit on one net, are left out."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} ")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise PlanError(f"no .subckt {CELL} with its .ends in the extracted netlist")
    body = lines[heads[0] + 1:ends[-1]]
    if any(line.startswith("+") for line in body):
        raise PlanError("continuation lines in the extracted netlist")
    pool = {}
    for index, line in enumerate(body):
        if line[:1] in "xX":
            _, nodes, model, _ = extracted_device(line)
            pool.setdefault(device_key(model, nodes), []).append(index)
    named, taken, missing = {}, set(), []
    for device in devices:
        count = int(device.params.get("ng", "1"))
        found = pool.get(device_key(device.model, [device.nets[t] for t in TERMINALS[device.model]]), [])
        if len(found) < count:
            if device.model != "rhigh":
                missing.append(device.name)
            continue
        chosen, found[:] = found[:count], found[count:]
        named[device.name] = (chosen[0], merged_line(device, [body[k] for k in chosen]))
        taken.update(chosen)
    if missing:
        raise PlanError(f"no extracted device for {' '.join(missing)}")
    first_npn = next((k for k, d in enumerate(devices) if d.model == "npn13G2"), 0)
    lead = [named[d.name][1] for d in devices[:first_npn] if d.name in named]
    at = {index: line for index, line in (named[d.name] for d in devices[first_npn:] if d.name in named)}
    rest = [at.get(index, line) for index, line in enumerate(body) if index in at or index not in taken]
    # A dummy with every terminal on one net carries no current. Left in, its inner nodes filled the
    # singular-matrix warnings of the failed 27 C operating points.
    rest = [line for line in rest if line[:1] not in "xX" or len(set(extracted_device(line)[1])) > 1]
    result = lines[:heads[0] + 1] + lead + rest + lines[ends[-1]:]
    # The extraction drops selft=0, and with the self-heating node back the whole-circuit operating points stall.
    result = [line + " selft=0" if " npn13g2 " in line.lower() and "selft=" not in line else line for line in result]
    return "\n".join(result) + "\n"


# KIT CELLS AND GDS REPAIR
def kit_library():
    import klayout.db as db
    base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise PlanError("the kit's PCell library SG13_dev did not load")
    return db, library


def pin_boxes(cell, layer):
    return [s.shape().dbbox().transformed(s.dtrans()) for s in cell.begin_shapes_rec(layer)
            if not s.shape().is_text()]


def kit_cells(sizes, plates, gds, pins):
    """The kit's npn13G2 PCell for each emitter count and cmim PCell for each plate, and the anchors
    that the routing takes."""
    db, _ = kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    metal1_pin = layout.layer(8, 2)
    metal2_pin = layout.layer(10, 2)
    active = layout.layer(1, 0)
    lines = []
    for nx in sizes:
        variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        cell.name = f"npn13G2_nx{nx}"
        strips = sorted(pin_boxes(cell, metal1_pin), key=lambda box: box.center().y)
        emitter = pin_boxes(cell, metal2_pin)
        if len(strips) != 2 or len(emitter) != 1:
            raise PlanError(f"npn13G2 Nx={nx}: expected base and collector strips and one emitter pin")
        base, collector = strips
        # The substrate ring has no contacts of its own, so its lower side takes the tie.
        ring = db.Region(cell.begin_shapes_rec(active))
        outline = ring.bbox().to_dtype(layout.dbu)
        band = db.DBox(outline.left, outline.bottom, outline.right, outline.bottom + RING_WIDTH)
        if not (db.Region(band.to_itype(layout.dbu)) - ring).is_empty():
            raise PlanError(f"npn13G2 Nx={nx}: no Activ ring {RING_WIDTH} um wide at the foot of the cell")
        # Stubs at -0.65, 0 and 0.65 um keep Metal2 spacing between E, B and C of one unit.
        lines.append(f"set npn_pins({nx}) {{c {{0.65 {collector.top:.3f} m1}} "
                     f"b {{0 {base.bottom:.3f} m1}} e {{-0.65 {emitter[0].center().y:.3f} m2}}}}")
        lines.append(f"set npn_ring({nx}) {{{outline.left:.3f} {outline.bottom:.3f} {outline.right:.3f} "
                     f"{base.bottom:.3f}}}")
    mim = layout.layer(36, 0)
    for size in plates:
        variant = layout.create_cell("cmim", "SG13_dev", {"w": si(size[1]) + "u", "l": si(size[2]) + "u"})
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        cell.name = plate_name(size)
        plate = db.Region(cell.begin_shapes_rec(mim)).bbox().to_dtype(layout.dbu)
        if abs(plate.width() - float(si(size[1]))) > 0.01 or abs(plate.height() - float(si(size[2]))) > 0.01:
            raise PlanError(f"{cell.name}: the kit's cmim gave a {plate.width()} x {plate.height()} um plate")
        lines.append(f"set cap_plate({cell.name}) {{{plate.left:.3f} {plate.bottom:.3f} {plate.right:.3f} {plate.top:.3f}}}")
    kept = ("npn13G2_nx", "cap_cmim_")
    for index in list(layout.each_top_cell()):
        if not layout.cell(index).name.startswith(kept):
            layout.delete_cell(index)
    layout.write(str(gds))
    Path(pins).write_text("\n".join(lines) + "\n")


def finish_gds(source, target):
    """Add EXTBlock and nSD over every rhigh, which Magic leaves out."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(marker)
    if marker.is_empty():
        raise PlanError(f"{source}: no rhigh marker (128/0) found")
    cover = (heads + marker).merged().sized(180)
    for layer in ((111, 0), (7, 0)):
        top.shapes(layout.layer(*layer)).insert(cover)
    layout.write(str(target))


def picture(source, target):
    """A small picture of the drawn core for the documents."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(source), True)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 900
    view.save_image(str(target), max(200, int(height * box.width() / box.height())), height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="viogap_core rows for Magic, kit cells and GDS repair")
    commands = parser.add_subparsers(dest="command", required=True)
    plan_command = commands.add_parser("plan")
    plan_command.add_argument("netlist")
    plan_command.add_argument("build")
    extracted_command = commands.add_parser("extracted")
    extracted_command.add_argument("extracted")
    extracted_command.add_argument("netlist")
    extracted_command.add_argument("target")
    finish_command = commands.add_parser("finish")
    finish_command.add_argument("source")
    finish_command.add_argument("target")
    picture_command = commands.add_parser("picture")
    picture_command.add_argument("source")
    picture_command.add_argument("target")
    args = parser.parse_args(argv)
    try:
        if args.command == "plan":
            build = Path(args.build)
            ports, devices = read_netlist(args.netlist)
            rows = plan(devices)
            sizes, plates = write_tcl(ports, rows, collector_pair(devices), build / "plan.tcl")
            kit_cells(sizes, plates, build / "kit_cells.gds", build / "kit_pins.tcl")
        elif args.command == "extracted":
            source = Path(args.extracted)
            if not source.is_file():
                raise PlanError(f"{source} is missing; run signoff extract")
            text = name_extracted(source.read_text(), read_netlist(args.netlist)[1])
            Path(args.target).write_text(text)
        elif args.command == "finish":
            finish_gds(args.source, args.target)
        else:
            picture(args.source, args.target)
    except (PlanError, KeyError, ValueError) as error:
        print(f"core_plan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
