"""SRRV and WWTV sweep decks"""

import re

from bleta.finder import SIDES, check_metric, check_side

ROWS = 16
COLUMNS = 16
NAMED_CELLS = ((0, 0), (3, 7), (12, 0), (15, 15))
MODES = ("tree", "direct")

# Supplies ramp at 200 V/s, so the 20 us time step caps the sweep step at 4 mV, under the
# finder's 5 mV, and output points fall every 1 mV. A flip lands on the time step grid, so
# a trip is resolved to about 4 mV. The SMU loop (about 8 us time constant) lags the force
# current by under 2 mV of supply, and the tree and direct paths lag alike.
RAMP_RATE = 200.0
OUTPUT_STEP = 5e-6
MAX_STEP = 20e-6
HOLD = 200e-6
SRRV_END = 0.0

# bench parts
SOURCE_OHMS = "1k"
RELAY_ON_OHMS = "100"
RELAY_OFF_OHMS = "1e12"

CELL_PATTERN = re.compile(r"r(0|[1-9][0-9]?)c(0|[1-9][0-9]?)")


class DeckError(ValueError):
    pass


def parse_cell(text):
    match = CELL_PATTERN.fullmatch(str(text))
    if not match:
        raise DeckError(f"bad cell {text!r}; expected rRcC with R and C in 0..15 (for example r3c7)")
    row, column = int(match.group(1)), int(match.group(2))
    if row >= ROWS or column >= COLUMNS:
        raise DeckError(f"bad cell {text!r}; row and column must be 0..15")
    return row, column


def cell_name(row, column):
    return f"r{row}c{column}"


def line_index(side, column):
    return SIDES.index(side) * COLUMNS + column


def line_net(side, column):
    return f"{side}{column}"


def curve_name(metric, row, column, side, mode):
    return f"{metric}_{cell_name(row, column)}_{side}_{mode}.dat"


def storage_node(row, column, node):
    return f"v(xtop.xarray.x{cell_name(row, column)}.{node})"


def measured_node(side):
    return "q" if side == "bl" else "qb"


def top_ports():
    ports = ["force", "sense"]
    ports += [f"bl{c}" for c in range(COLUMNS)] + [f"blc{c}" for c in range(COLUMNS)]
    ports += [f"sel1_{b}" for b in range(2 * COLUMNS)] + [f"sel2_{g}" for g in range(4)]
    ports += [f"wlin{r}" for r in range(ROWS)]
    ports += [f"pre_bl_n{c}" for c in range(COLUMNS)] + [f"pre_blc_n{c}" for c in range(COLUMNS)]
    ports += [f"we{c}" for c in range(COLUMNS)] + [f"d{c}" for c in range(COLUMNS)]
    ports += ["sae"] + [f"out{c}" for c in range(COLUMNS)]
    ports += ["vdd_supply", "vddh_supply", "vddc", "vwl", "0"]
    return ports


def logic_levels(metric):
    """Port name and level expression of every logic input of bleta_top."""
    levels = []
    for b in range(2 * COLUMNS):
        levels.append((f"sel1_{b}", f"tree==1 && line=={b}"))
    for g in range(4):
        levels.append((f"sel2_{g}", f"tree==1 && group=={g}"))
    for r in range(ROWS):
        levels.append((f"wlin{r}", f"row=={r}"))
    for c in range(COLUMNS):
        if metric == "srrv":
            levels.append((f"pre_bl_n{c}", f"side==0 && col=={c}"))
        else:
            levels.append((f"pre_bl_n{c}", f"col=={c}"))
    for c in range(COLUMNS):
        if metric == "srrv":
            levels.append((f"pre_blc_n{c}", f"side==1 && col=={c}"))
        else:
            levels.append((f"pre_blc_n{c}", f"col=={c}"))
    for c in range(COLUMNS):
        levels.append((f"we{c}", "0" if metric == "srrv" else f"col=={c}"))
    for c in range(COLUMNS):
        levels.append((f"d{c}", "0" if metric == "srrv" else f"side==0 && col=={c}"))
    levels.append(("sae", "0"))
    return levels


def source_lines(metric):
    lines = []
    for port, condition in logic_levels(metric):
        value = "0" if condition == "0" else f"{{({condition}) ? vdd : 0}}"
        lines.append(f"V{port} {port}_src 0 {value}")
        lines.append(f"R{port} {port}_src {port} {SOURCE_OHMS}")
    return lines


def state_lines(named):
    lines = [f".ic v({line_net(side, c)})={{vdd}}" for side in SIDES for c in range(COLUMNS)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = storage_node(row, column, "q"), storage_node(row, column, "qb")
            if (row, column) in named:
                lines.append(f".ic {q}={{side==0 ? 0 : vdd}} {qb}={{side==0 ? vdd : 0}}")
            else:
                lines.append(f".ic {q}=0 {qb}={{vdd}}")
    return lines


def sweep_block(metric, row, column, side, mode):
    other = "blc" if side == "bl" else "bl"
    monitor = "imon" if mode == "tree" else "imon_direct"
    node = measured_node(side)
    opposite = "qb" if node == "q" else "q"
    swept = "v(vddc)" if metric == "srrv" else "v(vwl)"
    cell_nodes = [storage_node(row, column, node), storage_node(row, column, opposite)]
    if metric == "wwtv":
        cell_nodes.append(f"v({line_net(other, column)})")
    return [
        f"* {cell_name(row, column)} {side} {mode}",
        f"alterparam row={row}",
        f"alterparam col={column}",
        f"alterparam side={SIDES.index(side)}",
        f"alterparam tree={1 if mode == 'tree' else 0}",
        "reset",
        "let supply = @vvdd[dc]",
        f"let stop = {HOLD:g} + supply / {RAMP_RATE:g}",
        f"save v({monitor}) {swept} {' '.join(cell_nodes)}",
        f"tran {OUTPUT_STEP:g} $&stop 0 {MAX_STEP:g} uic",
        "linearize",
        f"let force = v({monitor}) / 1e4",
        f"wrdata {curve_name(metric, row, column, side, mode)} {swept} force {' '.join(cell_nodes)}",
        "destroy all",
        "",
    ]


def bench_path(metric):
    return f"benches/{metric}.sp"


def bench_command(metric):
    return f"python3 -m bleta bench --metric {metric} --out {bench_path(metric)}"


def bench(metric):
    """The signoff bench of a metric, marked as generated."""
    text = deck(metric)
    title, rest = text.split("\n", 1)
    note = f"* Generated by bleta/deck.py ({bench_command(metric)}); edit the generator, not this file."
    return f"{title}\n{note}\n{rest}"


def deck(metric, cells=NAMED_CELLS, sides=SIDES, modes=MODES):
    """Deck body for signoff: no models, no vdd or vddh, includes through $ROOT."""
    check_metric(metric)
    for side in sides:
        check_side(side)
    for mode in modes:
        if mode not in MODES:
            raise DeckError(f"unknown mode {mode!r}; valid: {', '.join(MODES)}")
    cells = tuple(cells)
    row, column = cells[0]
    lines_used = sorted({(s, c) for _, c in cells for s in sides}, key=lambda sc: line_index(*sc))

    ramp = f"{{{HOLD:g}+vdd/{RAMP_RATE:g}}}"
    if metric == "srrv":
        title = "* SRRV sweeps through the tree and by direct probing"
        vddc = f"pwl(0 {{vdd}} {HOLD:g} {{vdd}} {ramp} {SRRV_END:g})"
        vwl = "{vdd}"
    else:
        title = "* WWTV sweeps through the tree and by direct probing"
        vddc = "{vdd}"
        vwl = f"pwl(0 0 {HOLD:g} 0 {ramp} {{vdd}})"
    if modes == ("tree",):
        title = title.replace(" and by direct probing", "")

    out = [
        title,
        ".include $ROOT/spice/mux_slice.spice",
        ".include $ROOT/spice/bl_mux.spice",
        ".include $ROOT/spice/sram_array.spice",
        ".include $ROOT/spice/sram_periphery.spice",
        ".include $ROOT/spice/bleta_top.spice",
        ".include $ROOT/benches/lib/smu.spice",
        ".option num_threads=1",
        "* KLU factors this matrix of about 17k equations a third faster than Sparse",
        ".option klu",
        "",
        "* sweep selection",
        f".param row={row} col={column} side=0 tree=1",
        ".param line={side*16+col} group={floor(line/8)}",
        "",
        "* supplies",
        "* The rails are not named vdd or vddh. In HSPICE compatibility mode ngspice turns a node",
        "* named like a parameter into a floating node on an instance of about 100 or more ports.",
        "Vvdd vdd_supply 0 {vdd}",
        "Vvddh vddh_supply 0 {vddh}",
        "* The swept supply ramps slowly instead of a dc sweep. In HSPICE compatibility mode ngspice",
        "* solves every dc point from scratch, and with the SMU loop each point can land in either",
        "* cell state.",
        f"Vvddc vddc 0 {vddc}",
        f"Vvwl vwl 0 {vwl}",
        "",
        "* array under test",
        "Xtop " + " ".join(top_ports()) + " bleta_top",
        "",
        "* logic inputs through 1 kOhm source resistance",
        *source_lines(metric),
        "",
        "* tree SMU in remote sense",
        "Xsmu force sense vset remote imon 0 smu",
        "Vset vset 0 {vdd}",
        "Vremote remote_src 0 {vdd}",
        f"Rremote remote_src remote {SOURCE_OHMS}",
    ]
    if "direct" in modes:
        out += [
            "",
            "* direct SMU on bench relays, 100 Ohm closed and 1 TOhm open",
            "Xsmu_direct force_direct sense_direct vset remote imon_direct 0 smu",
        ]
        for side, c in lines_used:
            b = line_index(side, c)
            state = f"{{(tree==0 && line=={b}) ? {RELAY_ON_OHMS} : {RELAY_OFF_OHMS}}}"
            out.append(f"Rrelay_force_{side}{c} force_direct {line_net(side, c)} {state}")
            out.append(f"Rrelay_sense_{side}{c} sense_direct {line_net(side, c)} {state}")
    out += [
        "",
        "* cell states",
        "* Each sweep starts from these states with uic and settles during the hold. An operating",
        "* point with this many .ic nodes costs minutes, because ngspice clears each node's matrix",
        "* row on every iteration. The bit-lines start high so that no precharged line writes a",
        "* cell of the selected row while the word-line rises.",
        *state_lines(set(cells)),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
    ]
    for row, column in cells:
        for side in sides:
            for mode in modes:
                out += sweep_block(metric, row, column, side, mode)
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"
