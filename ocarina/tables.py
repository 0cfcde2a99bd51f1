"""gm/ID, I-V, delay and bitline tables from ngspice at the project's corners."""

import argparse
import csv
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ocarina import spice

TABLES = spice.BUILD / "tables"
RUNS = spice.BUILD / "tables_runs"
BITCELL = spice.ROOT / "spice" / "ocarina_bitcell.sp"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.8, 25),
        Corner("ss_cold", "ss", 1.62, -20),
        Corner("ff_hot", "ff", 1.98, 85),
        Corner("sf_cold", "sf", 1.62, -20),
        Corner("fs_hot", "fs", 1.62, 85),
    )
}

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.25, 0.5)
VGS_STEP = 0.01

INVERTER_NFET = 0.42
INVERTER_PFET = 0.84
NAND_NFET = 0.84
NAND_PFET = 0.84
INVERTER_SCALES = (1, 2, 4, 8, 16)
NAND_SCALES = (1, 2, 4)
LOADS_FF = (5, 10, 20, 50, 100, 200)
EDGE_NS = 0.1
HALF_PERIOD_NS = 25.0

CELLS_ON_BITLINE = 16
CELL_PITCH_UM = 2.5
ROUTE_FF_PER_UM = 0.15
PERIPHERY_FF = 6.0

GMID_COLUMNS = ["corner", "l_um", "vgs_v", "vds_v", "id_ua_per_um", "gm_id_per_v",
                "gm_us", "gds_us", "cgg_ff_per_um"]
IV_COLUMNS = ["corner", "vds_v", "id_nfet_ua_per_um", "id_nfet_stack_ua_per_um",
              "id_pfet_ua_per_um"]
DELAY_COLUMNS = ["corner", "cell", "scale", "load_ff", "t_rise_ps", "t_fall_ps",
                 "slew_rise_ps", "slew_fall_ps"]
BITLINE_COLUMNS = ["corner", "i_read_ua", "c_cell_ff", "c_bl_ff"]


def mos(name, drain, gate, source, bulk, device, width, length):
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width:.4g} l={length:.4g} ad={diffusion:.4g} as={diffusion:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def probe(instance, device, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"


# gm/ID and I-V

def device_netlist(corner):
    vdd = corner.vdd
    lines = [f".temp {corner.temp}",
             f"vgn gn 0 0", f"vdn dn 0 {vdd / 2}",
             f"vgp gp 0 0", f"vdp dp 0 {-vdd / 2}"]
    for index, length in enumerate(LENGTHS):
        lines.append(mos(f"xn{index}", "dn", "gn", "0", "0", "nfet_01v8", 1.0, length))
        lines.append(mos(f"xp{index}", "dp", "gp", "0", "0", "pfet_01v8", 1.0, length))

    # I-V at full gate drive; the pfet is mirrored below ground so one netlist serves both
    lines += [f"vgon gon 0 {vdd}", f"vgop gop 0 {-vdd}", "vivn ivn 0 0", "vivp ivp 0 0",
              mos("xivn", "ivn", "gon", "0", "0", "nfet_01v8", 1.0, 0.15),
              mos("xtop", "ivn", "gon", "mid", "0", "nfet_01v8", 1.0, 0.15),
              mos("xbot", "mid", "gon", "0", "0", "nfet_01v8", 1.0, 0.15),
              mos("xivp", "ivp", "gop", "0", "0", "pfet_01v8", 1.0, 0.15)]
    return "\n".join(lines)


def device_control(corner):
    vdd = corner.vdd
    quantities = ("id", "gm", "gds", "cgg")
    gmid_n = [probe(f"xn{i}", "nfet_01v8", q) for i in range(len(LENGTHS)) for q in quantities]
    gmid_p = [probe(f"xp{i}", "pfet_01v8", q) for i in range(len(LENGTHS)) for q in quantities]
    iv = [probe("xivn", "nfet_01v8", "id"), probe("xbot", "nfet_01v8", "id"),
          probe("xivp", "pfet_01v8", "id")]
    return "\n".join([
        "save " + " ".join(gmid_n + gmid_p + iv),
        f"dc vgn 0 {vdd} {VGS_STEP}",
        "wrdata gmid_n.dat " + " ".join(gmid_n),
        f"dc vgp 0 {-vdd} {-VGS_STEP}",
        "wrdata gmid_p.dat " + " ".join(gmid_p),
        f"dc vivn 0 {vdd} {VGS_STEP}",
        "wrdata iv_n.dat " + " ".join(iv[:2]),
        f"dc vivp 0 {-vdd} {-VGS_STEP}",
        "wrdata iv_p.dat " + iv[2],
    ])


def run_devices(corner):
    run_dir = RUNS / corner.name / "devices"
    spice.run(run_dir, "devices", f"ocarina device tables, {corner.name}", corner.section,
              device_netlist(corner), device_control(corner))

    gmid = {}
    for device, tag in zip(DEVICES, ("n", "p")):
        header, rows = spice.read_wrdata(run_dir / f"gmid_{tag}.dat")
        expected = 1 + 4 * len(LENGTHS)
        if len(header) != expected:
            raise spice.SpiceError(f"gmid_{tag}.dat has {len(header)} columns, expected {expected}")
        sign = 1 if tag == "n" else -1
        table = []
        for row in rows:
            vgs = row[0]
            for index, length in enumerate(LENGTHS):
                current, gm, gds, cgg = (abs(value) for value in row[1 + 4 * index: 5 + 4 * index])
                table.append({
                    "corner": corner.name, "l_um": length, "vgs_v": round(vgs, 6),
                    "vds_v": sign * corner.vdd / 2, "id_ua_per_um": current * 1e6,
                    "gm_id_per_v": gm / current if current > 0 else 0.0,
                    "gm_us": gm * 1e6, "gds_us": gds * 1e6, "cgg_ff_per_um": cgg * 1e15,
                })
        gmid[device] = table

    _, rows_n = spice.read_wrdata(run_dir / "iv_n.dat")
    _, rows_p = spice.read_wrdata(run_dir / "iv_p.dat")
    if len(rows_n) != len(rows_p):
        raise spice.SpiceError(f"I-V sweeps differ in length in {run_dir}")
    iv = [{"corner": corner.name, "vds_v": round(row_n[0], 6),
           "id_nfet_ua_per_um": abs(row_n[1]) * 1e6,
           "id_nfet_stack_ua_per_um": abs(row_n[2]) * 1e6,
           "id_pfet_ua_per_um": abs(row_p[1]) * 1e6}
          for row_n, row_p in zip(rows_n, rows_p)]
    return gmid, iv


# Delay

def delay_cases():
    cases = [("inv", scale, load) for scale in INVERTER_SCALES for load in LOADS_FF]
    cases += [("nand2", scale, load) for scale in NAND_SCALES for load in LOADS_FF]
    return cases


def inverter(tag, node_in, node_out, scale):
    return [mos(f"xn{tag}", node_out, node_in, "0", "0", "nfet_01v8", INVERTER_NFET * scale, 0.15),
            mos(f"xp{tag}", node_out, node_in, "vdd", "vdd", "pfet_01v8", INVERTER_PFET * scale, 0.15)]


def delay_netlist(corner):
    vdd = corner.vdd
    edge = EDGE_NS
    fall_at = 1 + HALF_PERIOD_NS
    lines = [f".temp {corner.temp}", f"vdd vdd 0 {vdd}",
             f"vin src 0 pwl(0 0 1n 0 {1 + edge}n {vdd} {fall_at}n {vdd} {fall_at + edge}n 0)"]
    for index, (cell, scale, load) in enumerate(delay_cases()):
        lines += inverter(f"d{index}", "src", f"in{index}", scale)
        if cell == "inv":
            lines += inverter(f"u{index}", f"in{index}", f"out{index}", scale)
        else:
            # the switching input is the bottom of the stack, the slower one
            width_n, width_p = NAND_NFET * scale, NAND_PFET * scale
            lines += [
                mos(f"xna{index}", f"out{index}", "vdd", f"x{index}", "0", "nfet_01v8", width_n, 0.15),
                mos(f"xnb{index}", f"x{index}", f"in{index}", "0", "0", "nfet_01v8", width_n, 0.15),
                mos(f"xpa{index}", f"out{index}", "vdd", "vdd", "vdd", "pfet_01v8", width_p, 0.15),
                mos(f"xpb{index}", f"out{index}", f"in{index}", "vdd", "vdd", "pfet_01v8", width_p, 0.15),
            ]
        lines.append(f"cl{index} out{index} 0 {load}f")
    return "\n".join(lines)


def delay_control(corner):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    stop = 2 * HALF_PERIOD_NS + 1
    lines = ["save " + " ".join(f"in{i} out{i}" for i in range(len(delay_cases()))),
             f"tran 5p {stop}n"]
    for index in range(len(delay_cases())):
        node_in, node_out = f"v(in{index})", f"v(out{index})"
        lines += [
            f"meas tran rise{index} trig {node_in} val={half} fall=1 targ {node_out} val={half} rise=1",
            f"meas tran fall{index} trig {node_in} val={half} rise=1 targ {node_out} val={half} fall=1",
            f"meas tran srise{index} trig {node_out} val={low} rise=1 targ {node_out} val={high} rise=1",
            f"meas tran sfall{index} trig {node_out} val={high} fall=1 targ {node_out} val={low} fall=1",
        ]
    return "\n".join(lines)


def run_delay(corner):
    run_dir = RUNS / corner.name / "delay"
    output = spice.run(run_dir, "delay", f"ocarina delay tables, {corner.name}", corner.section,
                       delay_netlist(corner), delay_control(corner))
    found = spice.values(output)
    table = []
    for index, (cell, scale, load) in enumerate(delay_cases()):
        keys = [f"rise{index}", f"fall{index}", f"srise{index}", f"sfall{index}"]
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SpiceError(f"delay run at {corner.name} lacks {', '.join(missing)}")
        measured = [found[key] * 1e12 for key in keys]
        if min(measured) <= 0:
            raise spice.SpiceError(f"non-positive delay for {cell} x{scale} at {corner.name}")
        table.append(dict(zip(DELAY_COLUMNS, [corner.name, cell, scale, load, *measured])))
    return table


# Bitline

def bitline_netlist(corner):
    vdd = corner.vdd
    lines = [f".temp {corner.temp}", f".include {BITCELL}", f"vdda vdda 0 {vdd}",

             # read current, cell holds 0 on the bl side
             f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", f"vwl wl 0 {vdd}",
             "xcell bl blb wl vdda 0 ocarina_bitcell",
             f".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",

             # drain load, sixteen unselected cells swept from vdd to vdd/2
             f"vload bload 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd / 2})",
             f"vloadb bloadb 0 {vdd}", "vwloff wloff 0 0"]
    for index in range(CELLS_ON_BITLINE):
        lines.append(f"xload{index} bload bloadb wloff vdda 0 ocarina_bitcell")
        low, high = ("q", "qb") if index % 2 == 0 else ("qb", "q")
        lines.append(f".nodeset v(xload{index}.{low})=0 v(xload{index}.{high})={vdd}")
    return "\n".join(lines)


def bitline_control(corner):
    return "\n".join([
        "op",
        "let i_read = -i(vbl)",
        "let v_q = v(xcell.q)",
        "let v_qb = v(xcell.qb)",
        "print i_read v_q v_qb",
        "tran 2p 1.6n",
        "meas tran charge integ i(vload) from=0 to=1.6n",
    ])


def run_bitline(corner):
    run_dir = RUNS / corner.name / "bitline"
    output = spice.run(run_dir, "bitline", f"ocarina bitline load, {corner.name}", corner.section,
                       bitline_netlist(corner), bitline_control(corner))
    found = spice.values(output)
    needed = ["i_read", "v_q", "v_qb", "charge"]
    missing = [key for key in needed if key not in found]
    if missing:
        raise spice.SpiceError(f"bitline run at {corner.name} lacks {', '.join(missing)}")
    if found["v_q"] > 0.3 * corner.vdd or found["v_qb"] < 0.7 * corner.vdd:
        raise spice.SpiceError(f"read cell at {corner.name} did not hold 0 "
                               f"(q {found['v_q']:.3f} V, qb {found['v_qb']:.3f} V)")
    i_read = found["i_read"] * 1e6
    c_cell = found["charge"] / (corner.vdd / 2) / CELLS_ON_BITLINE * 1e15
    if i_read <= 0 or c_cell <= 0:
        raise spice.SpiceError(f"bitline run at {corner.name} gave I_read {i_read} uA, "
                               f"C_cell {c_cell} fF")
    c_bl = CELLS_ON_BITLINE * c_cell + route_ff() + PERIPHERY_FF
    return {"corner": corner.name, "i_read_ua": i_read, "c_cell_ff": c_cell, "c_bl_ff": c_bl}


def route_ff():
    return ROUTE_FF_PER_UM * CELLS_ON_BITLINE * CELL_PITCH_UM


# Output

def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def build(corners, out_dir=TABLES, jobs=2):
    if not BITCELL.is_file():
        raise spice.SpiceError(f"bitcell netlist not found: {BITCELL}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = [(corner, step) for corner in corners for step in (run_delay, run_devices, run_bitline)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, step, pool.submit(step, corner)) for corner, step in work]
        results = {(corner.name, step.__name__): future.result() for corner, step, future in futures}

    bitline = []
    for corner in corners:
        gmid, iv = results[(corner.name, "run_devices")]
        for device in DEVICES:
            write_csv(out_dir / f"gmid_{device}_{corner.name}.csv", GMID_COLUMNS, gmid[device])
        write_csv(out_dir / f"iv_{corner.name}.csv", IV_COLUMNS, iv)
        write_csv(out_dir / f"delay_{corner.name}.csv", DELAY_COLUMNS,
                  results[(corner.name, "run_delay")])
        bitline.append(results[(corner.name, "run_bitline")])
    write_csv(out_dir / "bitline.csv", BITLINE_COLUMNS, bitline)
    return bitline


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(TABLES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (repeatable), every corner by default")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in (args.corner or CORNERS)]

    start = time.monotonic()
    try:
        bitline = build(corners, args.out, args.jobs)
    except spice.SpiceError as exc:
        print(f"tables: {exc}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"{'corner':<9} {'I_read (uA)':>12} {'C_cell (fF)':>12} {'C_BL (fF)':>10}")
    for row in bitline:
        print(f"{row['corner']:<9} {row['i_read_ua']:>12.2f} {row['c_cell_ff']:>12.3f} "
              f"{row['c_bl_ff']:>10.2f}")
    print(f"C_BL includes {route_ff():.1f} fF of route and {PERIPHERY_FF:.1f} fF of periphery, "
          "the latter an estimate until the column netlist exists.")
    print(f"tables written to {args.out}; ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s, "
          f"wall {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
