#!/usr/bin/env python3
# =============================================================================
# sensitivity.py  quadrature-spread terms of each I-channel device group
# =============================================================================

import argparse
import math
import re
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, PINS, SUPPLY, chain_figures, read_table  # noqa: E402
import workers  # noqa: E402

NPN_MODEL    = "npn13g2"
CMIM_MODEL   = "cap_cmim"
SCALED_NPN   = "npn13g2_sensitivity"
BUFFER_COPY  = "output_buffer_sensitivity"
QUAD_COPY    = "mixer_quad_load_sensitivity"

# The kit's mismatch library draws each npn13G2's area with 10% sigma and
# each cap_cmim's with 1% over the square root of its area in um^2, so the
# copies move each group by exactly one of those sigmas.
NPN_AREA     = 1.10
CMIM_AREA    = 1.01
NPN_SIGMA    = 0.10
CMIM_SIGMA   = 0.01
TANK_LOAD_F  = 1e-15

TANK_NODES   = ("tank_i_p", "tank_i_n")
SI_SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Group(NamedTuple):
    name: str
    label: str
    kind: str           # npn, cmim or load
    scope: str          # core, buffer, quad or top
    pick: object        # (card name, nodes) -> bool


class Card(NamedTuple):
    first: int          # line index of the card's first line
    last: int           # line index of its last continuation line
    fields: list


def nodes_in(*nets):
    wanted = set(nets)
    return lambda name, nodes: bool(wanted & set(nodes))


def collector_in(*nets):
    wanted = set(nets)
    return lambda name, nodes: nodes[0] in wanted


def named(prefix):
    return lambda name, nodes: name.startswith(prefix)


# -----------------------------------------------------------------------------
# Device groups of the I channel
# -----------------------------------------------------------------------------

# Nets are the extracted core's and the schematic blocks' own names. The
# buffer and quad groups act on renamed copies that only the I instances use.
GROUPS = (
    Group("upper",          "upper pair",                 "npn",  "core",   collector_in("collector_i_p", "collector_i_n")),
    Group("lower",          "lower pair",                 "npn",  "core",   collector_in("xcell_i_x")),
    Group("follower",       "input followers",            "npn",  "core",   collector_in("xfollow_ip_collector", "xfollow_in_collector")),
    Group("follower_sink",  "input follower sinks",       "npn",  "core",
          lambda name, nodes: nodes[1] == "vsink" and nodes[0] in ("drive_i_p", "drive_i_n")),
    Group("buffer_follower", "output buffer followers",   "npn",  "buffer", named("xfollow")),
    Group("buffer_sink",    "output buffer sinks",        "npn",  "buffer", named("xsink")),
    Group("quad",           "mixer quad load (bench)",    "npn",  "quad",   lambda name, nodes: True),
    Group("tank_cap",       "tank cap_cmim",              "cmim", "core",   nodes_in(*TANK_NODES)),
    Group("upper_coupling", "upper couplings",            "cmim", "core",
          lambda name, nodes: nodes[0] in ("drive_i_p", "drive_i_n") and nodes[1].startswith("xcell_i_base")),
    Group("input_coupling", "input couplings",            "cmim", "core",   nodes_in("in_i_p", "in_i_n")),
    Group("follower_bypass", "input follower bypass",     "cmim", "core",   nodes_in("xfollow_ip_collector", "xfollow_in_collector")),
    Group("tail_cap",       "tail capacitor",             "cmim", "core",   nodes_in("xcell_i_j")),
    Group("trap_cap",       "trap capacitors",            "cmim", "top",    nodes_in("out_i_p", "out_i_n")),
    Group("tank_load",      "1 fF on each tank end",      "load", "top",    None),
)


class SensitivityError(RuntimeError):
    """A run folder or copy that gives no table."""


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def three_sigma_term(change_deg, devices, kind, area_um2=None):
    """Three-sigma spread of a group of devices, with the Q twin, from one group step.

    The step moves every device of the group by one sigma of its own draw
    (npn13G2) or by +1% of area (cap_cmim, one sigma is 1% over sqrt(area)).
    """
    if devices < 1:
        raise ValueError("a group needs at least one device")
    if not math.isfinite(change_deg):
        raise ValueError("the change is not finite")
    term = 3.0 * abs(change_deg) * math.sqrt(2.0 / devices)
    if kind == "npn":
        return term
    if kind == "cmim":
        if area_um2 is None or not area_um2 > 0:
            raise ValueError("a cap_cmim group needs its plate area")
        return term / math.sqrt(area_um2)
    raise ValueError(f"no three-sigma term for a group of kind {kind!r}")


def root_sum_square(terms):
    terms = list(terms)
    if not terms:
        raise ValueError("no terms to add")
    return math.sqrt(sum(term * term for term in terms))


def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text.strip())
    if not match or match.group(2).lower() not in SI_SUFFIX:
        raise SensitivityError(f"{text!r} is not a number with an SI suffix")
    return float(match.group(1)) * SI_SUFFIX[match.group(2).lower()]


def cmim_geometry(fields):
    """(w, l) of a cap_cmim card, in metres."""
    values = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if equals and key.lower() in ("w", "l"):
            values[key.lower()] = si_value(value)
    if set(values) != {"w", "l"}:
        raise SensitivityError(f"cap_cmim card without w and l: {' '.join(fields)}")
    return values["w"], values["l"]


def scale_cmim(fields, area_ratio):
    """The card with w and l each scaled by sqrt(area_ratio)."""
    side = math.sqrt(area_ratio)
    scaled = []
    for field in fields:
        key, equals, value = field.partition("=")
        if equals and key.lower() in ("w", "l"):
            field = f"{key}={si_value(value) * side * 1e6:.6f}u"
        scaled.append(field)
    return scaled


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def cards(lines, first, last):
    """Element cards between two line indices, continuations joined."""
    found = []
    index = first
    while index < last:
        line = lines[index]
        end = index
        while end + 1 < last and lines[end + 1].startswith("+"):
            end += 1
        text = " ".join([line] + [lines[k][1:] for k in range(index + 1, end + 1)])
        fields = text.split(";")[0].split()
        if fields and fields[0][0] in "xX":
            found.append(Card(index, end, fields))
        index = end + 1
    return found


def subckt_span(lines, name):
    """(first, last) line indices of a subcircuit's body, .subckt and .ends excluded."""
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            if start is not None:
                raise SensitivityError(f"subcircuit {name} is defined twice")
            start = index
    if start is None:
        raise SensitivityError(f"no subcircuit {name}")
    for index in range(start + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".ends":
            return start + 1, index
    raise SensitivityError(f"subcircuit {name} has no .ends")


def device(card, model):
    """(name, nodes) of a card of the given model, else None."""
    fields = [field for field in card.fields if "=" not in field]
    if len(fields) < 3 or fields[-1].lower() != model:
        return None
    return fields[0].lower(), [node.lower() for node in fields[1:-1]]


def rename_model(fields, old, new):
    return [new if field.lower() == old else field for field in fields]


def replace_card(lines, card, fields):
    lines[card.first:card.last + 1] = [" ".join(fields)] + [None] * (card.last - card.first)


def copy_subckt(lines, name, new_name):
    first, last = subckt_span(lines, name)
    header = lines[first - 1].split()
    header[1] = new_name
    return [" ".join(header)] + lines[first:last] + [f".ends {new_name}"]


def use_copy(lines, instance, old, new):
    """Point the one instance of the given name at the renamed subcircuit."""
    hits = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance]
    if len(hits) != 1:
        raise SensitivityError(f"expected one instance {instance}, found {len(hits)}")
    fields = lines[hits[0]].split()
    if old not in [field.lower() for field in fields]:
        raise SensitivityError(f"instance {instance} is not a {old}")
    lines[hits[0]] = " ".join(rename_model(fields, old, new))


def kit_npn(run_deck):
    """The kit's npn13G2 subcircuit that the run deck loads, as lines."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)\s*$", run_deck)
    if not match:
        raise SensitivityError("the run deck loads no cornerHBT.lib section")
    library, section = Path(match.group(1)), match.group(2)
    text = library.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not body:
        raise SensitivityError(f"{library} has no section {section}")
    include = re.search(r"(?im)^\.include\s+(\S+)", body.group(1))
    if not include:
        raise SensitivityError(f"section {section} of {library} includes no model file")
    models = (library.parent / include.group(1)).read_text(errors="replace").splitlines()
    first, last = subckt_span(models, NPN_MODEL)
    return [models[first - 1]] + models[first:last] + [models[last]]


def scaled_npn(kit_lines, area):
    """The kit's npn13G2 renamed, its VBIC instance at the given area."""
    lines = list(kit_lines)
    header = lines[0].split()
    header[1] = SCALED_NPN
    lines[0] = " ".join(header)
    lines[-1] = f".ends {SCALED_NPN}"
    instances = [index for index, line in enumerate(lines) if line[:1] and line[0] in "qQ"]
    if len(instances) != 1:
        raise SensitivityError(f"the kit's npn13G2 has {len(instances)} transistor cards, expected one")
    line = lines[instances[0]]
    if re.search(r"(?i)\barea\s*=", line):
        line = re.sub(r"(?i)\barea\s*=\s*(\S+)", lambda match: f"area='{area}*({match.group(1)})'", line)
    else:
        line = f"{line} area={area}"
    lines[instances[0]] = line
    return lines


# -----------------------------------------------------------------------------
# Copies of the run
# -----------------------------------------------------------------------------

class Run(NamedTuple):
    folder: Path
    deck: list
    cells: list
    init: Path
    npn: list


def find_run(out):
    """The one chain run of a signoff sim --out folder."""
    out = Path(out)
    decks = sorted(out.glob("spec/chain/*/run.sp"))
    if len(decks) != 1:
        raise SensitivityError(f"{out}: expected one chain run under spec/chain/, found {len(decks)}")
    folder = decks[0].parent
    init = out / "spice" / ".spiceinit"
    for path in (folder / "cells.spice", init):
        if not path.is_file():
            raise SensitivityError(f"{path}: no such file")
    deck_text = decks[0].read_text(errors="replace")
    deck, cells = deck_text.splitlines(), (folder / "cells.spice").read_text(errors="replace").splitlines()
    if not re.search(r"(?im)^\.include\s+cells\.spice\s*$", deck_text):
        raise SensitivityError(f"{decks[0]} does not include cells.spice")
    if not re.search(r"(?im)^\s*wrdata\s+chain\.dat\b", deck_text):
        raise SensitivityError(f"{decks[0]} writes no chain.dat")
    for name in ("tripler_core", "output_buffer"):
        subckt_span(cells, name)
    for name in ("quad_tripler", "mixer_quad_load"):
        subckt_span(deck, name)
    return Run(folder, deck, cells, init, kit_npn(deck_text))


def changed_copy(run, group):
    """(deck lines, cells lines, devices changed, plate area in um^2 or None) of one group's copy."""
    deck, cells = list(run.deck), list(run.cells)

    if group.kind == "load":
        _, ends = subckt_span(deck, "quad_tripler")
        loads = [f"csensitivity_{index} {node} gnd {TANK_LOAD_F:g}" for index, node in enumerate(TANK_NODES)]
        return deck[:ends] + loads + deck[ends:], cells, len(loads), None

    if group.scope == "buffer":
        cells += copy_subckt(cells, "output_buffer", BUFFER_COPY)
        use_copy(deck, "xbuffer_i", "output_buffer", BUFFER_COPY)
        lines, span = cells, subckt_span(cells, BUFFER_COPY)
    elif group.scope == "quad":
        deck += copy_subckt(deck, "mixer_quad_load", QUAD_COPY)
        use_copy(deck, "xload_i", "mixer_quad_load", QUAD_COPY)
        lines, span = deck, subckt_span(deck, QUAD_COPY)
    elif group.scope == "core":
        lines, span = cells, subckt_span(cells, "tripler_core")
    elif group.scope == "top":
        lines, span = deck, subckt_span(deck, "quad_tripler")
    else:
        raise SensitivityError(f"group {group.name} has no scope {group.scope!r}")

    model = NPN_MODEL if group.kind == "npn" else CMIM_MODEL
    picked = [card for card in cards(lines, *span) if (found := device(card, model)) and group.pick(*found)]
    if not picked:
        raise SensitivityError(f"group {group.name} finds no {model} in {group.scope}")

    areas = set()
    for card in picked:
        if group.kind == "npn":
            replace_card(lines, card, rename_model(card.fields, NPN_MODEL, SCALED_NPN))
        else:
            width, length = cmim_geometry(card.fields)
            areas.add(round(width * length * 1e12, 6))
            replace_card(lines, card, scale_cmim(card.fields, CMIM_AREA))
    if len(areas) > 1:
        raise SensitivityError(f"group {group.name} mixes plates of {sorted(areas)} um^2")

    if group.kind == "npn":
        cells += scaled_npn(run.npn, NPN_AREA)
    deck = [line for line in deck if line is not None]
    cells = [line for line in cells if line is not None]
    return deck, cells, len(picked), (areas.pop() if areas else None)


def simulate(run, groups, work, jobs):
    """Chain figures of the unchanged copy and of each group's copy."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    jobs_list, changes = [], {}
    for group in (None, *groups):
        name = group.name if group else "base"
        folder = work / name
        folder.mkdir(parents=True)
        if group:
            deck, cells, devices, area = changed_copy(run, group)
            changes[name] = (devices, area)
        else:
            deck, cells = run.deck, run.cells
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")
        shutil.copy(run.init, folder / ".spiceinit")
        jobs_list.append((folder, "\n".join(deck) + "\n"))

    workers.run(jobs_list, clean="chain.dat", limit=jobs)
    figures = {}
    for folder, _ in jobs_list:
        workers.check_log(folder)
        table = read_table(folder / "chain.dat", ("time", *PINS, SUPPLY))
        figures[folder.name] = chain_figures(table, 8e9, 2e-9, 4e-9)
    return figures, changes


def table_rows(figures, changes, groups):
    """(label, devices, change in deg, term in deg or None), largest term first, and the root sum square."""
    base = figures["base"]["quad_error_deg"]
    rows = []
    for group in groups:
        devices, area = changes[group.name]
        change = figures[group.name]["quad_error_deg"] - base
        term = None if group.kind == "load" else three_sigma_term(change, devices, group.kind, area)
        rows.append((group.label, devices, change, term))
    terms = [row for row in rows if row[3] is not None]
    loads = [row for row in rows if row[3] is None]
    terms.sort(key=lambda row: -row[3])
    return terms + loads, root_sum_square(row[3] for row in terms)


def format_table(rows, total, base):
    lines = [f"{'group of the I channel':<30} {'devices':>7} {'change, deg':>12} {'3 sigma, deg':>13}"]
    for label, devices, change, term in rows:
        shown = f"{term:13.3f}" if term is not None else f"{'':>13}"
        lines.append(f"{label:<30} {devices:7d} {change:+12.3f} {shown}")
    lines.append(f"{'root sum square':<30} {'':>7} {'':>12} {total:13.3f}")
    lines.append("")
    lines.append(f"unchanged copy: quad_error_deg {base['quad_error_deg']:+.4f}, "
                 f"h3_min_mv {base['h3_min_mv']:.2f}, hrr_min_db {base['hrr_min_db']:.2f}, idd_ma {base['idd_ma']:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sensitivity.py",
                                     description="Quadrature-spread terms of each I-channel device group from copies of one chain run.")
    parser.add_argument("run", help="--out folder of signoff sim CONFIG chain --corner C --samples 0")
    parser.add_argument("--work", required=True, help="folder for the copies, emptied first")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--table", help="file for the table")
    parser.add_argument("--groups", nargs="+", choices=[group.name for group in GROUPS],
                        help="only these groups")
    arguments = parser.parse_args(argv)

    groups = [group for group in GROUPS if not arguments.groups or group.name in arguments.groups]
    try:
        if arguments.jobs < 1:
            raise SensitivityError("--jobs must be 1 or more")
        run = find_run(arguments.run)
        figures, changes = simulate(run, groups, arguments.work, arguments.jobs)
        rows, total = table_rows(figures, changes, groups)
        text = format_table(rows, total, figures["base"])
        if arguments.table:
            Path(arguments.table).write_text(text + "\n")
    except (SensitivityError, MeasureError, workers.BenchError, OSError, ValueError) as error:
        print(f"sensitivity.py: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
