"""Device tables: gm/ID, fT and delay of the kit's devices at the corners.

Every device in cells/ is sized from these tables.  Each corner is one
ngspice run a device (one thread each), with the corners of the
specification: tt at 1.8 V and 27 C, ss at 1.71 V and 0 C, ff at 1.89 V and
70 C.
"""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

CORNERS = {"tt": (1.8, 27), "ss": (1.71, 0), "ff": (1.89, 70)}

# device: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8": (1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 2.0
PARAMS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
PIXEL_VDS = 0.3
SWEEP_STEP = 0.02
INVERTER_LOADS = 4


def device_deck(device, polarity, lengths, corner, vdd, temp, vds, width):
    lines = [f"* {device} sweep at {corner}", f".lib {spice.MODELS} {corner}", f".temp {temp}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(
            f"XM{index} d g 0 0 sky130_fd_pr__{device} w={width} l={length} "
            f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}"
        )
        for name in PARAMS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{name}]")
    stop = polarity * vdd
    lines += [
        f"Vd d 0 {polarity * vds}",
        "Vg g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"dc Vg 0 {stop:.4f} {polarity * SWEEP_STEP:.4f}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + count:
            raise spice.SpiceError(f"{path}: expected {1 + count} numbers, got {len(fields)}")
        rows.append([float(x) for x in fields])
    if not rows:
        raise spice.SpiceError(f"{path} holds no data")
    return rows


def sweep_device(device, corner, folder, vds=None, width=WIDTH, lengths=None):
    polarity, default_lengths = DEVICES[device]
    lengths = lengths or default_lengths
    vdd, temp = CORNERS[corner]
    vds = vdd / 2 if vds is None else vds
    run_folder = Path(folder) / f"{device}_{corner}_{vds:.2f}"
    spice.run(device_deck(device, polarity, lengths, corner, vdd, temp, vds, width), run_folder, "sweep")
    data = read_sweep(run_folder / "sweep.txt", len(PARAMS) * len(lengths))
    table = []
    for row in data:
        vgs = abs(row[0])
        for index, length in enumerate(lengths):
            values = dict(zip(PARAMS, row[1 + index * len(PARAMS): 1 + (index + 1) * len(PARAMS)]))
            current = abs(values["id"])
            if current < 1e-12:
                continue
            gm = abs(values["gm"])
            cgg = abs(values["cgg"])
            table.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "vds_v": vds,
                "id_a_per_um": current / width,
                "gm_s": gm,
                "gm_id_per_v": gm / current,
                "gds_id_per_v": abs(values["gds"]) / current,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
                "vth_v": abs(values["vth"]),
                "vdsat_v": abs(values["vdsat"]),
            })
    return table


def inverter_deck(corner, vdd, temp):
    cells = spice.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    loads = "\n".join(
        f"XL{i} y VSS VSS VDD VDD z{i} sky130_fd_sc_hd__inv_1" for i in range(INVERTER_LOADS)
    )
    return f"""* fan-out-of-four delay of the kit's inverter at {corner}
.lib {spice.MODELS} {corner}
.include {cells}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN in 0 PULSE(0 {vdd} 1n 0.2n 0.2n 5n 10n)
XS in VSS VSS VDD VDD a sky130_fd_sc_hd__inv_1
XD a VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1
{loads}
.control
set num_threads=1
tran 5p 12n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "delay_tphl_s = $&tphl"
echo "delay_tplh_s = $&tplh"
.endc
.end
"""


def inverter_delay(corner, folder):
    vdd, temp = CORNERS[corner]
    log = spice.run(inverter_deck(corner, vdd, temp), Path(folder) / f"inverter_{corner}", "fo4")
    values = {}
    for line in log.splitlines():
        if line.startswith("delay_") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    if set(values) != {"delay_tphl_s", "delay_tplh_s"}:
        raise spice.SpiceError(f"inverter delay at {corner} not measured")
    return {"cell": "sky130_fd_sc_hd__inv_1", "fanout": INVERTER_LOADS,
            "tphl_ps": values["delay_tphl_s"] * 1e12, "tplh_ps": values["delay_tplh_s"] * 1e12}


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def pixel_gain(table, vgs):
    """Triode gain beta*VDS (gm at VDS = 0.3 V) of the 1 um x 1 um pixel, by linear interpolation."""
    points = sorted((row["vgs_v"], row["gm_s"]) for row in table)
    for (v0, g0), (v1, g1) in zip(points, points[1:]):
        if v0 <= vgs <= v1:
            return g0 + (g1 - g0) * (vgs - v0) / (v1 - v0)
    raise ValueError(f"VSG {vgs} V is outside the pixel sweep")


def plot(out, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for device, style in (("nfet_01v8", "-"), ("pfet_01v8", "--")):
        for length in (0.15, 1.0, 4.0):
            rows = [r for r in tables[(device, "tt")] if r["l_um"] == length and r["id_a_per_um"] > 1e-10]
            axes[0].semilogx([r["id_a_per_um"] for r in rows], [r["gm_id_per_v"] for r in rows], style,
                             label=f"{device} L={length}")
            axes[1].semilogy([r["gm_id_per_v"] for r in rows], [r["ft_hz"] for r in rows], style,
                             label=f"{device} L={length}")
    axes[0].set_xlabel("ID/W (A/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (Hz)")
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("sky130A at tt, 27 C, |VDS| = 0.9 V (made by hakion.tables)", fontsize=9)
    figure.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    figure.savefig(out / "tables_gmid.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--plots", default=None, help="folder for the committed PNG plots")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)
    work = out / "runs"

    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for device in DEVICES:
            for corner in CORNERS:
                jobs[(device, corner)] = pool.submit(sweep_device, device, corner, work)
        for corner in CORNERS:
            jobs[("pixel", corner)] = pool.submit(
                sweep_device, "pfet_01v8", corner, work, PIXEL_VDS, 1.0, [1.0])
            jobs[("delay", corner)] = pool.submit(inverter_delay, corner, work)
        tables = {key: job.result() for key, job in jobs.items()}

    for (device, corner), rows in tables.items():
        if device == "delay":
            write_csv(out / f"delay_{corner}.csv", [rows])
        else:
            write_csv(out / f"{device}_{corner}.csv", rows)

    summary = []
    for corner, (vdd, _) in CORNERS.items():
        for vrst in (0.2, 0.3, 0.4, 0.5):
            vsg = vdd - vrst
            summary.append({"corner": corner, "vrst_v": vrst, "vsg_v": round(vsg, 3),
                            "gain_us": round(pixel_gain(tables[("pixel", corner)], vsg) * 1e6, 3)})
    write_csv(out / "pixel_gain.csv", summary)
    for row in summary:
        print(f"pixel gain {row['corner']} VRST={row['vrst_v']} V: {row['gain_us']} uS")
    if args.plots:
        plot(Path(args.plots), tables)


if __name__ == "__main__":
    main()
