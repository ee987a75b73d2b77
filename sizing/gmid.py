#!/usr/bin/env python3
# ------------------------------------------------------------------
# gmid.py  gm/ID and inverter delay tables for sg13_lv MOS
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

# corners
CORNERS = {
    "tt":      ("mos_tt", 27.0,  1.20),
    "ss_cold": ("mos_ss", -40.0, 1.08),
    "ff_hot":  ("mos_ff", 85.0,  1.32),
}

# sweep grid
W_UM = 10.0
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
VDS_V = [0.1, 0.3, 0.6, 1.2]
VGS_STEP = 0.02
VGS_MAX = 1.2
GMID_GRID = np.arange(4.0, 24.5, 1.0)

# inverter grid
INV_L_UM = 0.13
INV_WN_UM = [0.5, 1.0, 2.0, 4.0]
INV_P_TO_N = 2.0
INV_LOAD_FF = [5.0, 20.0, 50.0, 200.0]
INV_EDGE_PS = 50.0

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
OP_PARAMS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


def header(corner):
    section, temp, vdd = CORNERS[corner]
    return "\n".join([
        f"* corner {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {section}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        ".option num_threads=1",
    ])


def run_ngspice(workdir, name, deck):
    path = os.path.join(workdir, name)
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        sys.stderr.write(log)
        raise RuntimeError(f"ngspice failed on {name}")
    return log


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0:
        raise RuntimeError(f"no data in {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def instance(kind, index):
    return f"xm{kind[0]}{index}", f"@n.xm{kind[0]}{index}.n{DEVICES[kind]}"


# ------------------------------------------------------------------
# DC sweeps
# ------------------------------------------------------------------
def dc_deck(corner):
    lines = [f"gm/ID sweep {corner}", header(corner),
             "vd d 0 0.6", "vg g 0 0",
             "* pMOS mirrored to negative terminal voltages",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    vectors = []
    for kind in DEVICES:
        drain, gate = ("d", "g") if kind == "nmos" else ("dp", "gp")
        for index, length in enumerate(LENGTHS_UM):
            name, vec = instance(kind, index)
            lines.append(f"{name.upper()} {drain} {gate} 0 0 {DEVICES[kind]} "
                         f"w={W_UM:g}u l={length:g}u")
            vectors += [f"{vec}[{p}]" for p in OP_PARAMS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for step, vds in enumerate(VDS_V):
        lines += [f"alter vd dc={vds:g}",
                  f"dc vg 0 {VGS_MAX:g} {VGS_STEP:g}",
                  f"wrdata dc{step}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_devices(workdir, corner):
    run_ngspice(workdir, f"dc_{corner}.sp", dc_deck(corner))
    rows = {kind: [] for kind in DEVICES}
    for step, vds in enumerate(VDS_V):
        data = read_wrdata(os.path.join(workdir, f"dc{step}.txt"))
        vgs = data[next(iter(data))]
        for kind in DEVICES:
            for index, length in enumerate(LENGTHS_UM):
                _, vec = instance(kind, index)
                get = lambda p: np.abs(data[f"{vec}[{p}]"])
                ids, gm, gds = get("ids"), get("gm"), get("gds")
                # cgg of the PSP OSDI device is intrinsic, so overlaps are added
                cgg = get("cgg") + get("cgsol") + get("cgdol")
                ft = gm / (2 * np.pi * cgg)
                for i in range(len(vgs)):
                    rows[kind].append((corner, length, vds, vgs[i], ids[i],
                                       ids[i] / W_UM, gm[i], gm[i] / ids[i],
                                       ft[i], gds[i], 1.0 / gds[i],
                                       cgg[i], get("vth")[i]))
    return rows


def gmid_rows(rows):
    """Interpolate the sweeps onto a gm/ID grid above the weak-inversion peak."""
    table = []
    keys = sorted({(r[0], r[1], r[2]) for r in rows},
                  key=lambda k: (list(CORNERS).index(k[0]), k[1], k[2]))
    for corner, length, vds in keys:
        sweep = np.array([r[3:] for r in rows
                          if r[0] == corner and r[1] == length and r[2] == vds])
        vgs, id_w, gm_id, ft, gds = sweep[:, 0], sweep[:, 2], sweep[:, 4], sweep[:, 5], sweep[:, 6]
        ids = sweep[:, 1]
        peak = int(np.argmax(gm_id))
        branch = slice(peak, len(vgs))
        x = gm_id[branch][::-1]
        for target in GMID_GRID:
            if target < x[0] or target > x[-1]:
                continue
            value = lambda y: float(np.interp(target, x, y[branch][::-1]))
            gds_id = value(gds / ids)
            table.append((corner, length, vds, target, value(vgs), value(id_w),
                          value(ft), gds_id, target / gds_id))
    return table


# ------------------------------------------------------------------
# inverter delay
# ------------------------------------------------------------------
def inverter_deck(corner):
    vdd = CORNERS[corner][2]
    edge = INV_EDGE_PS * 1e-12
    lines = [f"inverter delay {corner}", header(corner),
             "vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} 0.2n {edge:g} {edge:g} 1.95n 4n)"]
    outputs = []
    for i, wn in enumerate(INV_WN_UM):
        for j, load in enumerate(INV_LOAD_FF):
            out = f"o{i}{j}"
            outputs.append(out)
            lines += [f"XMP{i}{j} {out} in vdd vdd sg13_lv_pmos w={wn * INV_P_TO_N:g}u l={INV_L_UM:g}u",
                      f"XMN{i}{j} {out} in 0 0 sg13_lv_nmos w={wn:g}u l={INV_L_UM:g}u",
                      f"CL{i}{j} {out} 0 {load:g}f"]
    vectors = ["v(in)"] + [f"v({o})" for o in outputs]
    lines += [".option method=gear reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "save in " + " ".join(outputs),
              "tran 1p 4.2n 0 1p",
              "wrdata tran.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vdd


def crossing(time, wave, level, rising, after):
    mask = time > after
    t, v = time[mask], wave[mask]
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for k in edges:
        if above[k + 1] == rising:
            return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    raise RuntimeError("no crossing found")


def inverter_delays(workdir, corner):
    deck, vdd = inverter_deck(corner)
    run_ngspice(workdir, f"inv_{corner}.sp", deck)
    data = read_wrdata(os.path.join(workdir, "tran.txt"))
    time = data[next(iter(data))]
    vin = data["v(in)"]
    t_in_rise = crossing(time, vin, vdd / 2, True, 0.0)
    t_in_fall = crossing(time, vin, vdd / 2, False, 0.0)
    rows = []
    for i, wn in enumerate(INV_WN_UM):
        for j, load in enumerate(INV_LOAD_FF):
            out = data[f"v(o{i}{j})"]
            tphl = crossing(time, out, vdd / 2, False, t_in_rise) - t_in_rise
            tplh = crossing(time, out, vdd / 2, True, t_in_fall) - t_in_fall
            fall = (crossing(time, out, 0.2 * vdd, False, t_in_rise)
                    - crossing(time, out, 0.8 * vdd, False, t_in_rise))
            rise = (crossing(time, out, 0.8 * vdd, True, t_in_fall)
                    - crossing(time, out, 0.2 * vdd, True, t_in_fall))
            rows.append((corner, wn, wn * INV_P_TO_N, load, tphl * 1e12,
                         tplh * 1e12, fall * 1e12, rise * 1e12))
    return rows


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------
def write_csv(name, title, columns, rows, formats):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(f"# generated by sizing/gmid.py from ngspice runs, {title}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f.format(v) for f, v in zip(formats, row)) + "\n")


def lookup(table, corner, length, vds, target):
    for row in table:
        if row[0] == corner and row[1] == length and row[2] == vds and row[3] == target:
            return row
    raise KeyError((corner, length, vds, target))


def main():
    sweeps = {kind: [] for kind in DEVICES}
    delays = []
    with tempfile.TemporaryDirectory(prefix="gmid_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(osdi=OSDI))
        for corner in CORNERS:
            for kind, rows in sweep_devices(workdir, corner).items():
                sweeps[kind] += rows
            delays += inverter_delays(workdir, corner)

    sweep_columns = ["corner", "l_um", "vds_v", "vgs_v", "id_a", "id_w_a_per_um",
                     "gm_s", "gm_id_per_v", "ft_hz", "gds_s", "ro_ohm",
                     "cgg_f", "vth_v"]
    sweep_formats = ["{}", "{:g}", "{:g}", "{:.2f}"] + ["{:.4g}"] * 9
    gmid_columns = ["corner", "l_um", "vds_v", "gm_id_per_v", "vgs_v",
                    "id_w_a_per_um", "ft_hz", "gds_id_per_v", "gm_gds"]
    gmid_formats = ["{}", "{:g}", "{:g}", "{:g}"] + ["{:.4g}"] * 5
    tables = {}
    for kind, device in DEVICES.items():
        source = f"{device} W {W_UM:g} um, |VGS| and |VDS| swept"
        write_csv(f"{kind}_lv.csv", source, sweep_columns, sweeps[kind], sweep_formats)
        tables[kind] = gmid_rows(sweeps[kind])
        write_csv(f"{kind}_lv_gmid.csv", source + ", interpolated on gm/ID",
                  gmid_columns, tables[kind], gmid_formats)
    write_csv("inverter_delay.csv",
              f"L {INV_L_UM:g} um inverter, Wp {INV_P_TO_N:g} Wn, "
              f"{INV_EDGE_PS:g} ps input edges, delays 50 %, edges 20 to 80 %",
              ["corner", "wn_um", "wp_um", "load_f_ff", "tphl_ps", "tplh_ps",
               "fall_ps", "rise_ps"], delays,
              ["{}", "{:g}", "{:g}", "{:g}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}"])

    # headline values
    current = 1.5e-3
    for corner in CORNERS:
        for kind in DEVICES:
            for length in (0.2, 0.5):
                row = lookup(tables[kind], corner, length, 0.6, 10.0)
                id_w, ft, gds_id = row[5], row[6], row[7]
                print(f"{corner:8s} {kind} L {length:g} um VDS 0.6 V gm/ID 10: "
                      f"ID/W {id_w * 1e6:6.2f} uA/um  fT {ft / 1e9:5.1f} GHz  "
                      f"VGS {row[4]:.3f} V  W {current / id_w:5.1f} um and "
                      f"ro {1 / (gds_id * current):6.0f} ohm at 1.5 mA")
    switch_current = 0.5e-3
    for length in LENGTHS_UM:
        row = lookup(tables["nmos"], "tt", length, 0.3, 10.0)
        print(f"tt       nmos L {length:g} um VDS 0.3 V gm/ID 10: ro {1 / (row[7] * switch_current):6.0f} ohm "
              f"at 0.5 mA, gm/gds {row[8]:.1f}")
    for row in delays:
        if row[1] == 1.0 and row[3] == 20.0:
            print(f"{row[0]:8s} inverter Wn 1 um, 20 fF: tphl {row[4]:.1f} ps  "
                  f"tplh {row[5]:.1f} ps")


if __name__ == "__main__":
    main()
