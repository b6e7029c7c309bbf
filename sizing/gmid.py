#!/usr/bin/env python3
"""Build gm/ID and fT tables of nfet_01v8 and pfet_01v8 from ngspice sweeps."""

import argparse
import csv
import math
import os
import subprocess
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"

WIDTH_UM = 10.0                    # table width; ID scales with W
LENGTHS_UM = [0.15, 0.18, 0.25, 0.5]
WELL_BIAS_V = [0.0, 0.2, 0.4]      # p-well above source
VDS_V = 0.4                        # M1 drain sits near 0.3 to 0.55 V
VGS_STEP_V = 0.01

# pfet_01v8 shapes as (length, devices in series)
PFET_SHAPES = [(0.15, 1), (0.15, 2), (0.15, 3), (0.18, 1), (0.25, 1), (0.5, 1)]
GDS_STEP_V = 0.02


def model_header(process: str) -> str:
    continuous = COMBINED / "continuous"
    res = {"tt": "nom", "ss": "high", "ff": "low"}[process]
    cap = res
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[res]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]
    return "\n".join(lines)


def sweep(process: str, temp_c: float, length_um: float, vwell: float, workdir: Path) -> list[dict]:
    # junction areas for a two-finger-per-side layout, 0.29 um diffusion
    area = WIDTH_UM * 0.29
    perim = 2 * (WIDTH_UM + 0.29)
    device = "m.xm.msky130_fd_pr__nfet_01v8"
    deck = f"""gm/ID sweep
{model_header(process)}
.temp {temp_c}
xm d g 0 b sky130_fd_pr__nfet_01v8 w={WIDTH_UM} l={length_um} as={area} ad={area} ps={perim} pd={perim}
vd d 0 {VDS_V}
vg g 0 0
vb b 0 {vwell}
.control
set num_threads=1
save @{device}[id] @{device}[gm] @{device}[gds] @{device}[cgg] @{device}[vth]
dc vg 0 1.0 {VGS_STEP_V}
wrdata sweep.txt @{device}[id] @{device}[gm] @{device}[gds] @{device}[cgg] @{device}[vth]
.endc
.end
"""
    (workdir / "sweep.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, check=True, capture_output=True, text=True)
    rows = []
    for line in (workdir / "sweep.txt").read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        vgs, idrain, _, gm, _, gds, _, cgg, _, vth = (float(x) for x in fields)
        if idrain <= 0:
            continue
        rows.append({
            "process": process, "temp_c": temp_c, "l_um": length_um, "vwell_v": vwell, "vgs_v": round(vgs, 4),
            "id_ua_per_um": idrain / WIDTH_UM * 1e6,
            "gm_id": gm / idrain,
            "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "cgg_ff_per_um": cgg / WIDTH_UM * 1e15,
            "vth_v": vth,
        })
    expected = round(1.0 / VGS_STEP_V) + 1
    if len(rows) < expected * 0.9:
        raise RuntimeError(f"sweep at L={length_um} VWELL={vwell} gave {len(rows)} of {expected} points")
    return rows


def sweep_pfet(process: str, temp_c: float, length_um: float, stack: int, workdir: Path) -> list[dict]:
    # A stack has no single BSIM gm or gds, so both come from the drain current itself.
    area = WIDTH_UM * 0.29
    perim = 2 * (WIDTH_UM + 0.29)
    nodes = ["0"] + [f"n{index}" for index in range(1, stack)] + ["d"]
    devices = "\n".join(
        f"xm{index} {nodes[index + 1]} g {nodes[index]} 0 sky130_fd_pr__pfet_01v8 w={WIDTH_UM} l={length_um} "
        f"as={area} ad={area} ps={perim} pd={perim}" for index in range(stack))
    cgg = " ".join(f"@m.xm{index}.msky130_fd_pr__pfet_01v8[cgg]" for index in range(stack))
    vth = "@m.xm0.msky130_fd_pr__pfet_01v8[vth]"
    deck = f"""pfet gm/ID sweep
{model_header(process)}
.temp {temp_c}
{devices}
vd d 0 {-VDS_V}
vg g 0 0
.control
set num_threads=1
save i(vd) {cgg} {vth}
dc vg 0 -1.0 {-VGS_STEP_V}
wrdata near.txt i(vd) {cgg} {vth}
alter vd dc = {-(VDS_V + GDS_STEP_V)}
save i(vd)
dc vg 0 -1.0 {-VGS_STEP_V}
wrdata far.txt i(vd)
.endc
.end
"""
    (workdir / "sweep.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, check=True, capture_output=True, text=True)

    def columns(name):
        lines = (workdir / name).read_text().split("\n")
        return [[float(x) for x in line.split()] for line in lines if line.strip()]

    near = columns("near.txt")
    far = columns("far.txt")
    if len(near) != len(far):
        raise RuntimeError(f"pfet sweep at L={length_um} x{stack} gave {len(near)} and {len(far)} points")
    vgs = [-fields[0] for fields in near]
    current = [abs(fields[1]) for fields in near]
    rows = []
    for index in range(1, len(near) - 1):
        idrain = current[index]
        if idrain <= 0:
            continue
        gm = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
        gds = (abs(far[index][1]) - idrain) / GDS_STEP_V
        fields = near[index]
        total_cgg = sum(abs(fields[3 + 2 * device]) for device in range(stack))
        rows.append({
            "process": process, "temp_c": temp_c, "l_um": length_um, "stack": stack, "vwell_v": 0.0,
            "vgs_v": round(vgs[index], 4),
            "id_ua_per_um": idrain / WIDTH_UM * 1e6,
            "gm_id": gm / idrain,
            "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_ghz": gm / (2 * math.pi * total_cgg) / 1e9,
            "cgg_ff_per_um": total_cgg / WIDTH_UM * 1e15,
            "vth_v": abs(fields[3 + 2 * stack]),
        })
    expected = round(1.0 / VGS_STEP_V) + 1
    if len(rows) < expected * 0.9:
        raise RuntimeError(f"pfet sweep at L={length_um} x{stack} gave {len(rows)} of {expected} points")
    return rows


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--device", choices=["nfet", "pfet"], default="nfet")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--out")
    args = parser.parse_args()
    out = args.out or str(Path(__file__).with_name(f"{args.device}_01v8_gmid_tt.csv"))

    table = []
    with tempfile.TemporaryDirectory() as tmp:
        if args.device == "pfet":
            for length_um, stack in PFET_SHAPES:
                table += sweep_pfet(args.process, args.temp, length_um, stack, Path(tmp))
        else:
            for length_um in LENGTHS_UM:
                for vwell in WELL_BIAS_V:
                    table += sweep(args.process, args.temp, length_um, vwell, Path(tmp))

    options = "" if args.device == "nfet" else f"--device {args.device} "
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by sizing/gmid.py {options}--process {args.process} --temp {args.temp}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


if __name__ == "__main__":
    main()
