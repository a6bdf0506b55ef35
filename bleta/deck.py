"""SRRV and WWTV sweep decks"""

import re
from dataclasses import dataclass

from bleta.finder import SIDES, check_metric, check_side

ROWS = 16
COLUMNS = 16
NAMED_CELLS = ((0, 0), (3, 7), (12, 0), (15, 15))
MODES = ("tree", "direct")

# The swept supply moves TRIP_STEP per maximum time step, which is the resolution of a trip.
# SRRV takes 1 us (2 mV): in a mismatch sample at 2 us a measured cell landed in its other state
# in the same step as a neighbour's flip (the note on the time step of the sweeps). WWTV keeps
# 2 us (4 mV), since write stress flips no other cell of the row.
RAMP_RATE = 2000.0
MAX_STEP = {"srrv": 1e-6, "wwtv": 2e-6}
TRIP_STEP = {metric: RAMP_RATE * step for metric, step in MAX_STEP.items()}
OUTPUT_STEP = 1e-3 / RAMP_RATE

# The ramp covers its first part four times faster: 0.6 V of WWTV, where the word-line is too low
# to write any cell, and 0.4 V of SRRV, where no cell of any run has flipped (the smallest SRRV
# margin seen is 586 mV, at ss_cold in the clean-clone CI run of commit e8894d9). The finder
# refuses a trip found there, since its step is coarser than TRIP_STEP.
FAST_RATE = 4 * RAMP_RATE
FAST_SPAN = {"srrv": 0.4, "wwtv": 0.6}

# The SRRV word-line rises during the hold by at most 44 mV (at 1.98 V) per maximum step, and the
# hold runs on 30 us after it, about seven time constants of the bench SMU loop (4.5 us), so the
# read current has settled when the ramp starts (match.py checks it)
WORD_LINE_STEP = 0.044
WORD_LINE_START = 10e-6
WORD_LINE_END = round(WORD_LINE_START + round(1.98 / WORD_LINE_STEP) * MAX_STEP["srrv"], 12)
HOLD = {"srrv": round(WORD_LINE_END + 30e-6, 12), "wwtv": 100e-6}
FIRST_BREAK = 10e-12
SRRV_END = 0.0

# A sweep stops this long after the measured cell flips, and its file says so in a stop_flag column
STOP_DELAY = 50e-6
END_SLACK = 1e-9
SOLVER_OPTIONS = "method=gear chgtol=1e-16"

# bench parts
SOURCE_OHMS = "1k"
RELAY_ON_OHMS = "100"
RELAY_OFF_OHMS = "1e12"

CELL_PATTERN = re.compile(r"r(0|[1-9][0-9]?)c(0|[1-9][0-9]?)")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Selection:
    row: int
    column: int
    side: str
    mode: str

    @property
    def line(self):
        return line_index(self.side, self.column)

    @property
    def group(self):
        return self.line // 8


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
    ports += ["vdd_supply", "vddh_supply", "vddc", "vwl", "vneg_supply", "0"]
    return ports


def logic_levels(metric, selection):
    """Every logic input of bleta_top and whether it is high for this sweep."""
    check_metric(metric)
    tree = selection.mode == "tree"
    column = selection.column
    levels = {}
    for b in range(2 * COLUMNS):
        levels[f"sel1_{b}"] = tree and b == selection.line
    for g in range(4):
        levels[f"sel2_{g}"] = tree and g == selection.group
    for r in range(ROWS):
        levels[f"wlin{r}"] = r == selection.row

    # Release the precharge of the measured line (SRRV) or of both lines of the column (WWTV)
    for c in range(COLUMNS):
        levels[f"pre_bl_n{c}"] = c == column and (metric == "wwtv" or selection.side == "bl")
    for c in range(COLUMNS):
        levels[f"pre_blc_n{c}"] = c == column and (metric == "wwtv" or selection.side == "blc")

    # Drive the other line of the column to 0 V in write stress
    for c in range(COLUMNS):
        levels[f"we{c}"] = metric == "wwtv" and c == column
    for c in range(COLUMNS):
        levels[f"d{c}"] = metric == "wwtv" and c == column and selection.side == "bl"
    levels["sae"] = False
    return levels


def relay_states(lines, selection):
    """Whether each bench relay pair of the direct probe is closed for this sweep."""
    return {(side, c): selection.mode == "direct" and (side, c) == (selection.side, selection.column)
            for side, c in lines}


def relay_names(side, column):
    return f"rrelay_force_{side}{column}", f"rrelay_sense_{side}{column}"


def sweep_order(cells, sides, modes):
    """Sweeps grouped by cell state, since only a new state needs a reload."""
    return [Selection(row, column, side, mode) for side in sides for row, column in cells for mode in modes]


def source_lines(levels):
    lines = []
    for port, high in levels.items():
        lines.append(f"V{port} {port}_src 0 {'{vdd}' if high else '0'}")
        lines.append(f"R{port} {port}_src {port} {SOURCE_OHMS}")
    return lines


def relay_lines(states):
    lines = []
    for (side, c), closed in states.items():
        ohms = RELAY_ON_OHMS if closed else RELAY_OFF_OHMS
        force, sense = relay_names(side, c)
        lines.append(f"{force.capitalize()} force_direct {line_net(side, c)} {ohms}")
        lines.append(f"{sense.capitalize()} sense_direct {line_net(side, c)} {ohms}")
    return lines


def smu_nodes(prefix):
    return [f"v({prefix}.{node})" for node in
            ("integ", "command", "force_meter", "force_local", "force_far", "sense_end", "sense_far")]


def state_lines(named, modes, view="extracted"):
    # In the model view only its source touches the VDDH rail, and with KLU ngspice cannot set an
    # initial condition on a node that has no diagonal matrix element, so that rail is left out
    if view == MODEL_VIEW:
        lines = [".ic v(vddc)={vdd} v(vwl)=0 v(vdd_supply)={vdd} v(vneg_supply)={vneg}"]
    else:
        lines = [".ic v(vddc)={vdd} v(vwl)=0 v(vdd_supply)={vdd} v(vddh_supply)={vddh} v(vneg_supply)={vneg}"]
    nodes = ["v(force)", "v(sense)"] + smu_nodes("xsmu")
    if "direct" in modes:
        nodes += ["v(force_direct)", "v(sense_direct)"] + smu_nodes("xsmu_direct")
    lines.append(".ic " + " ".join(f"{node}={{vdd}}" for node in nodes))
    lines += [f".ic v({line_net(side, c)})={{vdd}}" for side in SIDES for c in range(COLUMNS)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = storage_node(row, column, "q"), storage_node(row, column, "qb")
            if (row, column) in named:
                lines.append(f".ic {q}={{side==0 ? 0 : vdd}} {qb}={{side==0 ? vdd : 0}}")
            else:
                lines.append(f".ic {q}=0 {qb}={{vdd}}")
    return lines


# Views of mux_slice a deck can run on: signoff's benches take the extracted slice, whose nets are
# flat (xls0_in_b), and make sweep the schematic one, where the level shifter is a subcircuit
# (xls0.in_b). ngspice refuses a deck whose .ic names a node that does not exist.
SLICE_VIEWS = ("extracted", "schematic")

# In the model view bl_mux is 32 bleta_path instances, which the caller supplies with the corner's
# card, so the deck leaves out both multiplexer includes and every start node inside bl_mux
MODEL_VIEW = "model"


def shifter_input(view, index):
    """Net name, within one mux_slice, of the inverted input of level shifter index."""
    if view not in SLICE_VIEWS:
        raise DeckError(f"unknown slice view {view!r}; valid: {', '.join(SLICE_VIEWS)}")
    return f"xls{index}_in_b" if view == "extracted" else f"xls{index}.in_b"


def start_lines(levels, view="extracted"):
    """Initial conditions of the logic nodes at the levels of the netlist's sources.

    With every logic node at its level, the start from uic settles in about a third of the
    iterations. A sweep whose levels differ after alter starts those few nodes from the wrong
    level, which the solver resolves like any other start. The level-shifter inputs are named as
    in the slice view the deck runs on.
    """
    nodes = {}
    for port, high in levels.items():
        if high:
            nodes[f"v({port})"] = "{vdd}"
            nodes[f"v(xtop.{port}_b)"] = "{vdd}"

    if view == MODEL_VIEW:
        return periphery_start(levels, nodes)

    # Level shifters: ON or ON_B at the gate supply, inputs inverted
    shifters = [(line // 8, line % 8, levels[f"sel1_{line}"]) for line in range(2 * COLUMNS)]
    shifters += [(group, 8, levels[f"sel2_{group}"]) for group in range(4)]
    for group, index, high in shifters:
        prefix = f"xtop.xmux.xg{group}"
        if high:
            nodes[f"v({prefix}.on{index})"] = "{vddh}"
        else:
            nodes[f"v({prefix}.on_b{index})"] = "{vddh}"
            nodes[f"v({prefix}.{shifter_input(view, index)})"] = "{vdd}"

    # Group buses: a made path holds them at the line's VDD. Between the off switches of the other
    # groups a bus floats and drifts over milliseconds (at tt from 0 V: force 0.44 V and sense
    # 0.99 V after 1 ms; from these starts: 0.25 to 0.31 V and 0.50 to 0.60 V at the end of the
    # SRRV hold, in hand runs of the deck of run F of the README), so no level is settled within a
    # sweep, and these are start guesses within that drift, scaled with VDD
    for group in range(4):
        made = levels[f"sel2_{group}"]
        nodes[f"v(xtop.xmux.xg{group}.force_group)"] = "{vdd}" if made else "{vdd*0.15}"
        nodes[f"v(xtop.xmux.xg{group}.sense_group)"] = "{vdd}" if made else "{vdd*0.29}"
    nodes["v(xtop.xmux.sense_bus)"] = "{vdd}"
    return periphery_start(levels, nodes)


def periphery_start(levels, nodes):
    """The .ic lines of nodes, with the periphery's start nodes added."""

    # Periphery: sense amplifiers off and precharged, drivers idle, and the stack nodes between
    # off transistors near their levels: at tt they settle within the hold to 0.79 VDD (sense amp
    # tail) and 0.83 VDD (write driver tail) from these starts and from 0 V alike (the same hand
    # runs); a start a few percent off costs the solver only the first steps
    for column in range(COLUMNS):
        if not levels["sae"]:
            for node in ("input_bl", "input_blc", "latch_bl", "latch_blc"):
                nodes[f"v(xtop.xper.xsa{column}.{node})"] = "{vdd}"
            nodes[f"v(xtop.xper.xsa{column}.tail)"] = "{vdd*0.76}"
        if not levels[f"d{column}"]:
            nodes[f"v(xtop.xper.xwd{column}.d_n)"] = "{vdd}"
        if not levels[f"we{column}"]:
            nodes[f"v(xtop.xper.xwd{column}.bl_tail)"] = "{vdd*0.78}"
    # Row drivers: both shifter stages and the driver's inverse select at their levels
    for row in range(ROWS):
        shifter = f"xtop.xper.xsh{row}"
        if levels[f"wlin{row}"]:
            nodes[f"v({shifter}.a)"] = "{vdd}"
            nodes[f"v({shifter}.b)"] = "{vneg}"
            nodes[f"v(xtop.xper.gate_n{row})"] = "{vneg}"
        else:
            nodes[f"v(xtop.xper.xwl{row}.in_b)"] = "{vdd}"
            nodes[f"v({shifter}.in_b)"] = "{vdd}"
            nodes[f"v({shifter}.b)"] = "{vdd}"
            nodes[f"v({shifter}.a)"] = "{vneg}"
            nodes[f"v({shifter}.d)"] = "{vneg}"
    items = [f"{node}={value}" for node, value in nodes.items()]
    return [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def saved_vectors(metric, selections, modes):
    vectors = [f"v({'imon' if mode == 'tree' else 'imon_direct'})" for mode in modes]
    vectors.append("v(vddc)" if metric == "srrv" else "v(vwl)")
    for selection in selections:
        vectors += curve_nodes(metric, selection)
    return list(dict.fromkeys(vectors))


def curve_nodes(metric, selection):
    node = measured_node(selection.side)
    opposite = "qb" if node == "q" else "q"
    nodes = [storage_node(selection.row, selection.column, node),
             storage_node(selection.row, selection.column, opposite)]
    if metric == "wwtv":
        other = "blc" if selection.side == "bl" else "bl"
        nodes.append(f"v({line_net(other, selection.column)})")
    return nodes


def alter_lines(levels, current, states, current_states):
    lines = []
    for port, high in levels.items():
        if high != current[port]:
            lines.append(f"alter v{port} dc = {'$&supply' if high else '0'}")
    for line, closed in states.items():
        if closed != current_states[line]:
            ohms = RELAY_ON_OHMS if closed else RELAY_OFF_OHMS
            lines += [f"alter {name} = {ohms}" for name in relay_names(*line)]
    return lines


def fast_end(metric):
    """Time at which the ramp slows to RAMP_RATE."""
    check_metric(metric)
    return HOLD[metric] + FAST_SPAN[metric] / FAST_RATE


def ramp_source(metric):
    """PWL corners of the swept supply: hold, fast part if any, then the ramp at RAMP_RATE."""
    span = FAST_SPAN[metric]
    hold, fast = HOLD[metric], fast_end(metric)
    stop = f"{{{fast:g}+(vdd-{span:g})/{RAMP_RATE:g}}}" if span else f"{{{hold:g}+vdd/{RAMP_RATE:g}}}"
    if metric == "srrv":
        knee = f" {fast:g} {{vdd-{span:g}}}" if span else ""
        return f"pwl(0 {{vdd}} {hold:g} {{vdd}}{knee} {stop} {SRRV_END:g})"
    knee = f" {fast:g} {span:g}" if span else ""
    return f"pwl(0 0 {FIRST_BREAK:g} 0 {hold:g} 0{knee} {stop} {{vdd}})"


def stop_expression(metric):
    """Control-block expression of a sweep's end time, in the supply read from Vvdd."""
    span = FAST_SPAN[metric]
    if span:
        return f"{fast_end(metric):g} + (supply - {span:g}) / {RAMP_RATE:g}"
    return f"{HOLD[metric]:g} + supply / {RAMP_RATE:g}"


def sweep_block(metric, selection, alters):
    monitor = "imon" if selection.mode == "tree" else "imon_direct"
    swept = "v(vddc)" if metric == "srrv" else "v(vwl)"
    measured, opposite = curve_nodes(metric, selection)[:2]
    nodes = " ".join(curve_nodes(metric, selection))
    name = curve_name(metric, selection.row, selection.column, selection.side, selection.mode)
    return [
        f"* {cell_name(selection.row, selection.column)} {selection.side} {selection.mode}",
        "let supply = @vvdd[dc]",
        *alters,
        f"let sweep_end = {stop_expression(metric)}",
        "set sweep_end = $&sweep_end",
        f"stop when {measured} > {opposite}",
        f"tran {OUTPUT_STEP:g} $&sweep_end 0 {MAX_STEP[metric]:g} uic",
        "let flip_time = time[length(time) - 1]",
        f"if flip_time lt $sweep_end - {END_SLACK:g}",
        f"  let run_to = flip_time + {STOP_DELAY:g}",
        "  delete all",
        "  stop when time > $&run_to",
        "  resume",
        "end",
        "delete all",
        f"let stopped = time[length(time) - 1] lt $sweep_end - {END_SLACK:g}",
        f"let force = v({monitor}) / 1e4",
        "let stop_flag = stopped + 0 * time",
        f"wrdata {name} {swept} force {nodes} stop_flag",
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


def mux_includes(view):
    if view == MODEL_VIEW:
        return []
    return [".include $ROOT/spice/mux_slice.spice", ".include $ROOT/spice/bl_mux.spice"]


def deck(metric, cells=NAMED_CELLS, sides=SIDES, modes=MODES, view="extracted"):
    """Deck body for signoff: no models, no vdd or vddh, includes through $ROOT. view is the
    mux_slice view the deck runs on (SLICE_VIEWS), or MODEL_VIEW."""
    check_metric(metric)
    if view not in SLICE_VIEWS + (MODEL_VIEW,):
        raise DeckError(f"unknown view {view!r}; valid: {', '.join(SLICE_VIEWS + (MODEL_VIEW,))}")
    for side in sides:
        check_side(side)
    for mode in modes:
        if mode not in MODES:
            raise DeckError(f"unknown mode {mode!r}; valid: {', '.join(MODES)}")
    cells = tuple(cells)
    order = sweep_order(cells, tuple(sides), tuple(modes))
    first = order[0]
    lines_used = sorted({(s, c) for _, c in cells for s in sides}, key=lambda sc: line_index(*sc))
    netlist_levels = logic_levels(metric, first)
    netlist_states = relay_states(lines_used, first)

    if metric == "srrv":
        title = "* SRRV sweeps through the tree and by direct probing"
        vddc = ramp_source(metric)
        vwl = f"pwl(0 0 {FIRST_BREAK:g} 0 {WORD_LINE_START:g} 0 {WORD_LINE_END:g} {{vdd}})"
    else:
        title = "* WWTV sweeps through the tree and by direct probing"
        vddc = "{vdd}"
        vwl = ramp_source(metric)
    if modes == ("tree",):
        title = title.replace(" and by direct probing", "")

    out = [
        title,
        *mux_includes(view),
        ".include $ROOT/spice/sram_array.spice",
        ".include $ROOT/spice/sram_periphery.spice",
        ".include $ROOT/spice/bleta_top.spice",
        ".include $ROOT/benches/lib/smu.spice",
        ".option num_threads=1",
        "* KLU factors this matrix of about 17k equations a third faster than Sparse",
        ".option klu",
        "* A cell node holds 1 to 3 fC, below the default charge tolerance of 10 fC, so the time step",
        "* control would not see a cell move, and a cell could change state within one long step.",
        "* The tighter tolerance makes every cell flip a resolved transient. Keep device bypass off:",
        "* with bypass on, a quiet cell was left at its metastable point as its word-line rose.",
        f".option {SOLVER_OPTIONS}",
        "",
        "* VNEG at its nominal level unless a row sets it",
        ".param vneg=-0.3",
        "",
        "* cell state of the first sweeps",
        f".param side={SIDES.index(first.side)}",
        "",
        "* supplies",
        "* The rails are not named vdd, vddh or vneg. In HSPICE compatibility mode ngspice turns a node",
        "* named like a parameter into a floating node on an instance of about 100 or more ports.",
        "Vvdd vdd_supply 0 {vdd}",
        "Vvddh vddh_supply 0 {vddh}",
        "Vvneg vneg_supply 0 {vneg}",
        "* The swept supply ramps instead of a dc sweep. In HSPICE compatibility mode ngspice solves",
        "* every dc point from scratch, and with the SMU loop each point can land in either cell state.",
        "* VWL starts at 0 V, so no word-line opens while the logic settles from its 0 V start. The",
        "* corner at 10 ps holds the first time step below 1 ps, so the start from the initial",
        "* conditions is a resolved transient. A first step of a few ns left cells flipped or at their",
        "* metastable point. The SRRV word-line rises from 10 us to 55 us, so that each 1 us step",
        "* takes it up by 44 mV at most: with 0.45 V steps a measured cell could land in its other",
        "* state within one step. The first 0.4 V of the SRRV ramp and 0.6 V of the WWTV ramp run",
        "* four times faster than the rest, where no cell flips.",
        "* A sweep ends 50 us (100 mV) after the measured cell flips, since nothing after its trip is",
        "* measured, and its file carries a stop_flag column of 1, so the finder takes the early end",
        "* as planned. Output points are the solver's own, at most 2 mV (SRRV) or 4 mV (WWTV) apart.",
        f"Vvddc vddc 0 {vddc}",
        f"Vvwl vwl 0 {vwl}",
        "",
        "* array under test",
        "Xtop " + " ".join(top_ports()) + " bleta_top",
        "",
        "* logic inputs through 1 kOhm source resistance, set for the first sweep",
        *source_lines(netlist_levels),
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
            *relay_lines(netlist_states),
        ]
    save = f"save {' '.join(saved_vectors(metric, order, modes))}"
    out += [
        "",
        "* cell states",
        "* Each sweep starts from these states with uic and settles during the hold. An operating",
        "* point with this many .ic nodes costs minutes, because ngspice clears each node's matrix",
        "* row on every iteration. uic takes each device's initial bias from these node values, so",
        "* the supplies, the SMUs and their cables start at their working levels too. An SMU that",
        "* started at 0 V would pull its bit-line down through the relay and disturb the cells on it.",
        *state_lines(set(cells), modes, view),
        "",
        "* logic nodes at their levels, so the start settles quickly",
        *start_lines(netlist_levels, view),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        save,
        "",
    ]

    # Set the logic levels and relays with alter, and reload only for a new cell state
    current, current_states = dict(netlist_levels), dict(netlist_states)
    state = first.side
    for selection in order:
        if selection.side != state:
            state = selection.side
            out += [f"* cell state for {state}", f"alterparam side={SIDES.index(state)}", "reset", save, ""]
            current, current_states = dict(netlist_levels), dict(netlist_states)
        levels = logic_levels(metric, selection)
        states = relay_states(lines_used, selection)
        out += sweep_block(metric, selection, alter_lines(levels, current, states, current_states))
        current, current_states = levels, states
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"
