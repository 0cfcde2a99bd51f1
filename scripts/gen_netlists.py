#!/usr/bin/env python3
"""Types out the regular netlists: column, replica, row decoder and the macro top."""

import sys
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ROWS = 16
COLUMNS = 16

# estimated wire loads of the schematic blocks, 0.15 fF/um on a 2.5 um cell pitch
WIRE_FF_PER_UM = 0.15
CELL_HEIGHT_UM = 2.5
BITLINE_UM = ROWS * CELL_HEIGHT_UM + 10.0

WORDLINE_NFET = 2.52
WORDLINE_PFET = 5.04

# Idle-off PMOS lengths. A wide pfet_01v8 at L = 0.15 leaks tens of nA per um at ff 85 C, so every
# PMOS whose output idles low is drawn longer. Those on the sense path take 0.18, the least that
# brings them to a few nA; the wordline and predecoder drivers take 0.2 because their rising edges
# are slowed on purpose anyway; static inverters take 0.3.
SENSE_PFET_L = 0.18
DRIVER_PFET_L = 0.2
STATIC_PFET_L = 0.3

# Replica bitline load on top of the 16 replica cells, precharge and detector: access drains and
# route of the bitline's kind. With the column simulated from its extraction the replica bench
# measures C_BL = 41.8 fF at tt by charge (c_bl_ff, read state, sense node behind the open
# isolation devices) and C_RBL = 16.5 fF with the doubled detector, so m = 0.39. The load was left
# as it was because the split targets hold at every corner with it.
REPLICA_EXTRA_DRAINS = 1
REPLICA_ROUTE_UM = BITLINE_UM
RBL_PRECHARGE = 0.84
# the array cell's pull-up length
CELL_PFET_L = 0.25

# Detector and sense-enable driver, first sized by ocarina.sizing. The detector is skewed towards
# its pull-up, so it trips as high on rbl as the pfet threshold lets it. It is twice the sizing's
# width because it now drives the wordline stop and the sense wait as well as the sae driver.
# Widths, then the pull-up's length.
DETECTOR = (0.84, 3.36, SENSE_PFET_L)
# Two fingers drive SAE. Four drew about 0.08 pJ a cycle more on sae and det_b at tt (supply
# meters on a scratch copy of the macro deck) for about 40 ps less read access, and the later SAE
# widens the isolation's lead and the latch split.
SAE_FINGERS = 2
SAE_STAGES = [(0.42, 0.84, 0.15), (3.81, 7.62, SENSE_PFET_L)]

# Sense wait. SAE and iso follow det through two more inverters than the wordline stop does, so
# the bitlines have stopped and the latch nodes have caught up with them through the isolation
# devices before iso closes. Closing iso while the bitlines still moved left the latch a fifth of
# the bitline split at tt and a seventh at ss_cold.
SENSE_WAIT = [(0.42, 0.84, 0.15), (1.26, 2.52, SENSE_PFET_L)]

# Wordline stop. det drives stop_n, its own inverter, onto the row gates' third input. Through the
# row gate and driver that alone ended a wordline about 320 ps after the detector tripped at tt, a
# 100 ps tail past SAE at 5 V/ns on the bitline. So stop_n is also inverted once more beside the
# drivers onto an nfet on every wordline and replica group line, which pulls the line down a
# stage ahead of SAE. It overpowers the driver's pull-up for the short time until the row gate
# turns that off. Only the falling edge of stop_n and the rising edge of the kill line are timed.
STOP_DRIVER = (5.04, 1.68)
KILL_NFET = 2.52
# kill line driver, row decoder and replica, each in proportion to the kill devices on its lines
KILL_DRIVER = (0.84, 7.62, SENSE_PFET_L)
KILL_FINGERS = 2
REPLICA_KILL_DRIVER = (0.42, 1.9, SENSE_PFET_L)

# A wordline's rising edge waits for a copy of the stop path, an inverter loaded as stop_n is and one
# finger of the kill line driver, the second loaded with COPY_FANOUT times that finger's share of
# the kill line. So the replica wordline leads a wordline by about as long as the stop takes, and
# the chain term of the split stays small and tracks the stop across corners. The loads are gates
# of the kit's devices, wiring counted as nfet gate at GATE_FF_PER_UM.
# COPY_FANOUT is the one constant that sets the lead. Raising it delays the wordline's rise, which
# lowers the bitline split and the latch split at every code and widens the lead margin; lowering
# it does the reverse.
COPY_FANOUT = 1.0
COPY_INPUT = (1.26, 0.42)
# nfet_01v8 gate charge from 0 to 1.8 V at tt, L = 0.15
GATE_FF_PER_UM = 1.28

# Isolation closes in a read as det rises and in a write as soon as pre_n turns the precharge off,
# because pre_n leads wr_en in every access: iso = det or (pre_n and not rd_en). det reaches it
# through an inverter of its own, skewed to the nfet, and ISO_FINGERS nand fingers drive the 16
# columns' isolation gates, so iso is at 90% by the time SAE is at 50%. iso falls only once the
# precharge is back on, so its nfets are small. The 16 columns' isolation gates are most of the
# load, about 130 fF, and iso switches in every access, so the fingers are as few as keep the lead
# over SAE: three, where six drew about 0.2 pJ a cycle more on iso, det_n and wr_term_n at tt
# (the same meters). The
# pull-ups of det_n and wr_term_n are 2.52 um so that iso's falling edge, which waits for det to
# fall after the replica bitline is restored, leaves the latch nodes time to recover in the least
# CLK low.
ISO_INPUT = (5.04, 2.52)
ISO_WRITE_TERM = (5.04, 2.52, SENSE_PFET_L)
ISO_FINGERS = 3
ISO_NAND = (1.26, 7.62, SENSE_PFET_L)
SAE_ROUTE_UM = 20.0

# Wiring of one drawn column, the sum of its extracted capacitors on the wordline (signoff extract
# of build/layout/ocarina_column.gds). The replica's group lines carry as much.
COLUMN_WORDLINE_FF = 1.21

# Replica wordline groups: the always-on cell, then the groups of TRIM bits 0, 1 and 2. Each
# group is a wordline scaled by REPLICA_LINE_SCALE: its row gate, driver, kill device, cells'
# access gates and route are that share of a wordline's, so every group switches with a
# wordline's delay and edge whatever its size. At full scale the three groups of the default code
# drew 0.25 pJ a cycle at tt; at half scale, with the replica's kill driver halved too, the
# replica drew 1.38 pJ a cycle at tt against 1.57 pJ (macro bench and the same meters).
REPLICA_GROUPS = [("rwl", "vdd", 1), ("rwl1", "en1", 1), ("rwl2", "en2", 2), ("rwl4", "en4", 4)]
REPLICA_LINE_SCALE = 0.5
LOAD_CELLS = 8

PREDECODE_INV = (0.84, 1.68, DRIVER_PFET_L)
# The selected predecoder and row gates hold their outputs low for as long as a write is held, with
# their pull-ups off across the whole supply, so those are L = 0.18 too, widened to keep the drive.
PREDECODE_NAND = (1.26, 1.0, SENSE_PFET_L)
ROW_NAND = (1.26, 1.0, SENSE_PFET_L)

HEADER = "* {name}: {what}\n* Generated by scripts/gen_netlists.py; edit the script, not this file.\n"


def junctions(width):
    """Drain and source of a contacted diffusion 0.29 um long."""
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29), 2)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def mos(name, drain, gate, source, body, model, width, length=0.15):
    return f"{name} {drain} {gate} {source} {body} {model} w={width} l={length} {junctions(width)}"


def inverter(name, out, inp, wn, wp, lp=0.15):
    return [mos(f"{name}_p", out, inp, "vdd", "vdd", PFET, wp, lp), mos(f"{name}_n", out, inp, "vss", "vss", NFET, wn)]


def nand(name, out, inputs, wn, wp, lp=0.15):
    lines = [mos(f"{name}_p{index}", out, node, "vdd", "vdd", PFET, wp, lp) for index, node in enumerate(inputs)]
    above = out
    for index, node in enumerate(inputs):
        below = "vss" if index == len(inputs) - 1 else f"{name}_m{index}"
        lines.append(mos(f"{name}_n{index}", above, node, below, "vss", NFET, wn))
        above = below
    return lines


def scaled(width):
    """A wordline device's width on a replica group line, on the 10 nm grid."""
    return round(width * REPLICA_LINE_SCALE, 2)


def capacitor(name, node, femtofarads):
    return f"{name} {node} vss {femtofarads:.3g}f"


def wire(name, node, length_um):
    return f"{name} {node} vss {WIRE_FF_PER_UM * length_um:.3g}f"


def column():
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [HEADER.format(name="ocarina_column", what="sixteen cells and the column periphery")]
    lines += [f".include {name}.sp" for name in
              ("ocarina_bitcell", "ocarina_precharge", "ocarina_write_driver", "ocarina_sense_amp", "ocarina_dout")]
    lines += ["", f".subckt ocarina_column {wordlines} pre_n wr_en d iso sae q_clr_n q vdd vdda vss", "* cells"]
    lines += [f"xcell{row} bl blb wl{row} vdda vss ocarina_bitcell" for row in range(ROWS)]
    lines += ["", "* periphery",
              "xpre bl blb pre_n vdd ocarina_precharge",
              "xwd bl blb wr_en d vdd vss ocarina_write_driver",
              "xsa bl blb iso sae sa sab vdd vss ocarina_sense_amp",
              "xhold sa sab wr_en vdd vss ocarina_sense_hold",
              "xdout sa sab sae q_clr_n q vdd vss ocarina_dout"]
    lines += [".ends ocarina_column"]
    return "\n".join(lines) + "\n"


def gate_load(name, node, model, width):
    """Gate capacitance alone: drain, source and body on the rail that keeps the channel formed."""
    rail = "vss" if model == NFET else "vdd"
    return mos(name, rail, node, rail, rail, model, width)


def replica():
    lines = [HEADER.format(name="ocarina_replica", what="replica column, detector and sense-enable driver")]
    lines += [".subckt ocarina_replica_cell rbl rwl vdda vss",
              "* rbl half, its node held low like a cell storing 0, its pull-up held off",
              mos("xpu_l", "qr", "vdda", "vdda", "vdda", PFET, 0.42, CELL_PFET_L),
              mos("xpd_l", "qr", "vdda", "vss", "vss", NFET, 0.84, 0.18),
              mos("xpg_l", "rbl", "rwl", "qr", "vss", NFET, 0.42, 0.18),
              "* other half, kept for the rwl load, its node held high",
              mos("xpu_r", "qbr", "vss", "vdda", "vdda", PFET, 0.42, CELL_PFET_L),
              mos("xpd_r", "qbr", "vss", "vss", "vss", NFET, 0.84, 0.18),
              mos("xpg_r", "vdda", "rwl", "qbr", "vss", NFET, 0.42, 0.18),
              ".ends ocarina_replica_cell", ""]
    lines += [".subckt ocarina_rbl_detector rbl det vdd vss"]
    lines += inverter("xdet", "det", "rbl", *DETECTOR)
    lines += [".ends ocarina_rbl_detector", ""]
    lines += [".subckt ocarina_replica rsel pre_n rd_en trim0 trim1 trim2 sae stop_n iso vdd vdda vss",
              "* trim decode, a group discharges while its bit is 0"]
    for bit, group in ((0, "en1"), (1, "en2"), (2, "en4")):
        lines += inverter(f"x{group}", group, f"trim{bit}", 0.42, 0.84, STATIC_PFET_L)

    lines += ["", "* group wordlines, each gated by its enable through a row gate and wordline driver, and ended",
              "* by the kill line and stop_n as a wordline is"]
    lines += inverter("xkill", "kill", "stop_n", *REPLICA_KILL_DRIVER)
    row_gate = (scaled(ROW_NAND[0]), scaled(ROW_NAND[1]), ROW_NAND[2])
    for line, enable, _ in REPLICA_GROUPS:
        lines += nand(f"x{line}_gate", f"{line}_n", ["rsel", enable, "stop_n"], *row_gate)
        lines += inverter(f"x{line}_drv", line, f"{line}_n", scaled(WORDLINE_NFET), scaled(WORDLINE_PFET),
                          DRIVER_PFET_L)
        lines.append(mos(f"x{line}_kill", line, "kill", "vss", "vss", NFET, scaled(KILL_NFET)))

    lines += ["", "* replica cells, then the load cells with their access held off"]
    index = 0
    for line, _, cells in REPLICA_GROUPS:
        for _ in range(cells):
            lines.append(f"xrc{index} rbl {line} vdda vss ocarina_replica_cell")
            index += 1
    for _ in range(LOAD_CELLS):
        lines.append(f"xrc{index} rbl vss vdda vss ocarina_replica_cell")
        index += 1

    lines += ["", "* the rest of a wordline's load on each group line, access gates with their channels at",
              "* vss and vdda as in a row of cells, and a wordline's route"]
    for line, _, cells in REPLICA_GROUPS:
        width = round((COLUMNS * REPLICA_LINE_SCALE - cells) * 0.42, 2)
        lines += [mos(f"x{line}_low", "vss", line, "vss", "vss", NFET, width, 0.18),
                  mos(f"x{line}_high", "vdda", line, "vdda", "vss", NFET, width, 0.18),
                  capacitor(f"c{line}", line, COLUMNS * COLUMN_WORDLINE_FF * REPLICA_LINE_SCALE)]

    lines += ["", "* rbl load, access drains and route of the bitline's kind"]
    lines += [mos(f"xload{index}", "rbl", "vss", "vss", "vss", NFET, 0.42, 0.18) for index in range(REPLICA_EXTRA_DRAINS)]
    lines += [wire("crbl", "rbl", REPLICA_ROUTE_UM)]
    lines += ["", "* rbl precharge, released only in reads so rbl can't leak down and fire sae in a long write"]
    lines += nand("xpg", "pg_n", ["pre_n", "rd_en"], 0.84, 0.42)
    lines += ["* pg idles low, so its pull-up is long and widened to keep its edge"]
    lines += inverter("xpg_inv", "pg", "pg_n", 0.42, 1.68, 0.25)
    lines += ["* as wide as a bitline's precharge and equalize devices together",
              mos("xrpre", "rbl", "pg", "vdd", "vdd", PFET, RBL_PRECHARGE)]
    lines += ["", "* detector, wordline stop, sense wait and sae driver",
              "xdet rbl det vdd vss ocarina_rbl_detector"]
    lines += inverter("xstop", "stop_n", "det", *STOP_DRIVER)
    lines += [wire("cstop_n", "stop_n", SAE_ROUTE_UM)]
    lines += inverter("xwait1", "det_w", "det", *SENSE_WAIT[0])
    lines += inverter("xwait2", "det_late", "det_w", *SENSE_WAIT[1])
    for finger in range(SAE_FINGERS):
        lines += inverter(f"xdrv1_f{finger}", "det_b", "det_late", *SAE_STAGES[0])
    for finger in range(SAE_FINGERS):
        lines += inverter(f"xdrv2_f{finger}", "sae", "det_b", *SAE_STAGES[1])
    lines += [wire("csae", "sae", SAE_ROUTE_UM)]
    lines += ["", "* isolation, closed by det in a read and by pre_n in a write"]
    lines += inverter("xrd_inv", "rd_en_n", "rd_en", 0.42, 0.84)
    lines += nand("xwr_term", "wr_term_n", ["pre_n", "rd_en_n"], *ISO_WRITE_TERM)
    lines += inverter("xiso_in", "det_n", "det_late", *ISO_INPUT)
    for finger in range(ISO_FINGERS):
        lines += nand(f"xiso_f{finger}", "iso", ["det_n", "wr_term_n"], *ISO_NAND)
    lines += [wire("ciso", "iso", SAE_ROUTE_UM), ".ends ocarina_replica"]
    return "\n".join(lines) + "\n"


def rowdec():
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [HEADER.format(name="ocarina_rowdec", what="predecoded NAND row decoder and wordline drivers")]
    lines += [f".subckt ocarina_rowdec a0 a1 a2 a3 wl_en rd_en {wordlines} rsel stop_n vdd vss", "* address complements"]
    for bit in range(4):
        lines += inverter(f"xainv{bit}", f"a{bit}_n", f"a{bit}", 0.42, 0.84, STATIC_PFET_L)

    def literal(bit, value):
        return f"a{bit}" if value else f"a{bit}_n"

    lines += ["", "* predecoder of a1 a0, gated by wl_en"]
    for code in range(4):
        lines += nand(f"xpa{code}", f"pa{code}_n", ["wl_en", literal(1, code >> 1), literal(0, code & 1)], *PREDECODE_NAND)
        lines += inverter(f"xpa{code}_inv", f"pa{code}", f"pa{code}_n", *PREDECODE_INV)

    # each pb line is driven through a copy of the stop path and its load
    row_gate = sum(ROW_NAND[:2])
    stop_load = ((len(REPLICA_GROUPS) * REPLICA_LINE_SCALE + ROWS) * row_gate + KILL_FINGERS * sum(KILL_DRIVER[:2])
                 + sum(REPLICA_KILL_DRIVER[:2]) + WIRE_FF_PER_UM * (ROWS * CELL_HEIGHT_UM + SAE_ROUTE_UM) / GATE_FF_PER_UM)
    kill_load = (ROWS * KILL_NFET + WIRE_FF_PER_UM * ROWS * CELL_HEIGHT_UM / GATE_FF_PER_UM) / KILL_FINGERS
    copy_input_load = stop_load * sum(COPY_INPUT) / sum(STOP_DRIVER) - sum(KILL_DRIVER[:2])
    copy_load = COPY_FANOUT * kill_load - 4 * ROW_NAND[0]
    lines += ["", "* predecoder of a3 a2, gated by wl_en. Each line is driven through a copy of the stop path,",
              f"* the second stage loaded to {COPY_FANOUT} of a kill line finger's share, so a wordline rises",
              "* that much later than the replica wordline. The inverter ahead of them carries the load of the",
              "* replica select line, so the two paths match up to the copy."]
    for code in range(4):
        lines += nand(f"xpb{code}", f"pb{code}_n", ["wl_en", literal(3, code >> 1), literal(2, code & 1)], *PREDECODE_NAND)
        lines += inverter(f"xpb{code}_inv", f"pb{code}_a", f"pb{code}_n", *PREDECODE_INV)
        lines += inverter(f"xpb{code}_copy1", f"pb{code}_b", f"pb{code}_a", *COPY_INPUT)
        lines += inverter(f"xpb{code}_copy2", f"pb{code}", f"pb{code}_b", *KILL_DRIVER)
        loads = [(f"xpb{code}_a_load", f"pb{code}_a", (4 * scaled(ROW_NAND[0]) - COPY_INPUT[0],
                                                         4 * scaled(ROW_NAND[1]) - COPY_INPUT[1])),
                 (f"xpb{code}_b_load", f"pb{code}_b", (copy_input_load, 0)),
                 (f"xpb{code}_load", f"pb{code}", (copy_load, 0))]
        for name, node, widths in loads:
            for suffix, model, width in zip(("n", "p"), (NFET, PFET), widths):
                if round(width, 2) > 0:
                    lines.append(gate_load(f"{name}_{suffix}", node, model, round(width, 2)))
        lines.append(wire(f"cpb{code}_a", f"pb{code}_a", ROWS * CELL_HEIGHT_UM))
    lines += ["", "* wordline stop from the replica along the row gates, and inverted onto the kill devices"]
    lines += [wire("cstop_n", "stop_n", ROWS * CELL_HEIGHT_UM)]
    for finger in range(KILL_FINGERS):
        lines += inverter(f"xkill_f{finger}", "kill", "stop_n", *KILL_DRIVER)
    lines += [wire("ckill", "kill", ROWS * CELL_HEIGHT_UM)]
    lines += ["", "* row gates and wordline drivers, row 4j + i from pb<j> and pa<i>",
              "* A wordline rises with the late pb line, at the top of the stack, and falls with the kill line,",
              "* stop_n or pa, so only its rising edge waits for the copy stages.",
              "* drivers sized for least delay into a 16 fF wordline at ss_cold (ocarina.sizing)"]
    for row in range(ROWS):
        lines += nand(f"xrow{row}", f"wl{row}_n", [f"pb{row >> 2}", f"pa{row & 3}", "stop_n"], *ROW_NAND)
        lines += inverter(f"xdrv{row}", f"wl{row}", f"wl{row}_n", WORDLINE_NFET, WORDLINE_PFET, DRIVER_PFET_L)
        lines.append(mos(f"xkill{row}", f"wl{row}", "kill", "vss", "vss", NFET, KILL_NFET))
    lines += ["", "* replica select through the same predecoder gates, enabled by rd_en; the replica's group",
              "* gates and drivers stand in for the row gate and wordline driver"]
    lines += nand("xpr", "pr_n", ["wl_en", "rd_en", "vdd"], *PREDECODE_NAND)
    lines += inverter("xpr_inv", "rsel", "pr_n", *PREDECODE_INV)
    lines += ["", "* predecoder lines along the decoder"]
    lines += [wire(f"c{group}{code}", f"{group}{code}", ROWS * CELL_HEIGHT_UM) for group in ("pa", "pb") for code in range(4)]
    lines += [wire("crsel", "rsel", ROWS * CELL_HEIGHT_UM), ".ends ocarina_rowdec"]
    return "\n".join(lines) + "\n"


def macro():
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(COLUMNS))
    outputs = " ".join(f"q{bit}" for bit in range(COLUMNS))
    latched_address = " ".join(f"aq{bit}" for bit in range(4))
    latched_data = " ".join(f"dq{bit}" for bit in range(COLUMNS))
    lines = [HEADER.format(name="ocarina_sram16x16", what="16 x 16 SRAM macro")]
    lines += [f".include {name}.sp" for name in ("ocarina_column", "ocarina_replica", "ocarina_rowdec")]
    lines += ["* ocarina_ctrl is the logic as the stock flow routed it, build/flow/ocarina_ctrl.spice, included by the testbench", ""]
    lines += [f".subckt ocarina_sram16x16 vdd vss vdda clk rst_n cen wen {address} {data} {outputs} trim0 trim1 trim2",
              "* logic",
              f"xctrl clk rst_n cen wen {address} {data} sae {latched_address} {latched_data} wl_en rd_en wr_en pre_n q_clr_n vdd vss ocarina_ctrl",
              "", "* row decoder",
              f"xrowdec {latched_address} wl_en rd_en {wordlines} rsel stop_n vdd vss ocarina_rowdec",
              "", "* replica",
              "xrep rsel pre_n rd_en trim0 trim1 trim2 sae stop_n iso vdd vdda vss ocarina_replica",
              "", "* columns, bit c of the word in column c"]
    lines += [f"xcol{bit} {wordlines} pre_n wr_en dq{bit} iso sae q_clr_n q{bit} vdd vdda vss ocarina_column" for bit in range(COLUMNS)]
    lines += ["", "* control lines from the logic to the array edge",
              wire("cpre", "pre_n", 20.0), wire("cwr", "wr_en", 20.0), wire("cwl_en", "wl_en", 20.0),
              ".ends ocarina_sram16x16"]
    return "\n".join(lines) + "\n"


NETLISTS = {"ocarina_column": column, "ocarina_replica": replica, "ocarina_rowdec": rowdec, "ocarina_sram16x16": macro}


def main(folder):
    for name, make in NETLISTS.items():
        Path(folder, f"{name}.sp").write_text(make())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "spice")
