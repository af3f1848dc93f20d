#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
PLOTS = ["tuning_corners.png", "lock_tt.png", "phase_noise_tt.png", "div2q_layout.png"]

PORTS = {
    "vdd18": ("supply", "1.8 V ±5 %", "Supply of every block. The VCO runs from its own LDO behind it."),
    "vss": ("ground", "0 V", "Ground and substrate."),
    "refclk": ("in", "CMOS, vdd18", "Reference clock, 150 to 156.25 MHz. The PLL multiplies it by 32."),
    "rst_n": ("in", "CMOS, asynchronous", "Reset, active low. It asserts at once and is released through a "
              "synchroniser in each clock domain."),
    "ph_i": ("out", "CMOS, vdd18", "Lane phase I, 2.4 to 2.5 GHz."),
    "ph_q": ("out", "CMOS, vdd18", "Lane phase Q, a quarter period after I."),
    "ph_ib": ("out", "CMOS, vdd18", "Lane phase Ib, the complement of I."),
    "ph_qb": ("out", "CMOS, vdd18", "Lane phase Qb, the complement of Q."),
    "lock": ("out", "CMOS, ref/2", "Lock flag. It is cleared at once when the reference stops."),
    "reg_clk": ("in", "CMOS", "Register clock, the chip's own, so that status reads without a reference."),
    "reg_we": ("in", "reg_clk", "Write enable, sampled on the rising edge of reg_clk."),
    "reg_addr": ("in", "reg_clk", "Register address."),
    "reg_wdata": ("in", "reg_clk", "Write data."),
    "reg_rdata": ("out", "reg_clk", "Read data, the register at reg_addr (combinational)."),
}

REGISTERS = [
    ("0x0", "CTRL", "w", "0", "-", "1 restarts the whole sequence and clears the status flags (reads 0)"),
    ("0x0", "CTRL", "rw", "1", "1", "restart the search on a loss of lock"),
    ("0x1", "BAND_OVR", "rw", "7", "0", "band override enable"),
    ("0x1", "BAND_OVR", "rw", "3:0", "0", "band code while overridden"),
    ("0x2", "TAIL_OVR", "rw", "7", "0", "tail override enable"),
    ("0x2", "TAIL_OVR", "rw", "1:0", "0", "tail code while overridden"),
    ("0x3", "HOLD_OVR", "rw", "7", "0", "hold override enable; it also turns the pump on"),
    ("0x3", "HOLD_OVR", "rw", "0", "0", "hold while overridden (1 ties vctrl to vmid)"),
    ("0x4", "STATUS", "r", "0", "-", "lock (live)"),
    ("0x4", "STATUS", "r", "1", "-", "loss of lock since the last restart"),
    ("0x4", "STATUS", "r", "2", "-", "amp_fail: tail code 3 did not reach the detector's trip"),
    ("0x4", "STATUS", "r", "3", "-", "fb_dead: a count window saw no feedback edge"),
    ("0x4", "STATUS", "r", "4", "-", "ref_lost (live, from the feedback-clock watchdog)"),
    ("0x4", "STATUS", "r", "5", "-", "the reference was lost since the last restart"),
    ("0x5", "STATE", "r", "3:0", "-", "sequencer state (table below)"),
    ("0x6", "CODES", "r", "3:0", "-", "band code as driven"),
    ("0x6", "CODES", "r", "5:4", "-", "tail code as driven"),
    ("0x7", "COUNT_LO", "r", "7:0", "-", "last window count, bits 7:0 (256 is on target on a 256-cycle window)"),
    ("0x8", "COUNT_HI", "r", "3:0", "-", "last window count, bits 11:8"),
]

STATES = [(1, "bias start"), (2, "LDO soft start"), (3, "amplitude calibration"), (4, "bias settling"),
          (5, "band settling"), (6, "search window"), (7, "check window"), (8, "run (loop closed)"),
          (9, "FAIL, until a restart"), (10, "waiting for the reference")]


def fail(text):
    sys.exit(f"error: {text}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing: no sign-off run there (signoff run signoff/gielo.toml, make divider)")
    return path.read_text(errors="replace")


def figures(path):
    """The 'name = number' lines of a bench's command.log."""
    out = {}
    for line in read(path).splitlines():
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def fmt(v):
    return "" if v is None else f"{v:.4g}"


# ports and modes, from the sources

def top_ports():
    text = (ROOT / "spice/gielo_pll.spice").read_text()
    m = re.search(r"^\.subckt gielo_pll (.*?)(?=^[^+])", text, re.M | re.S)
    if not m:
        fail("spice/gielo_pll.spice has no .subckt gielo_pll")
    names = m.group(1).replace("\n+", " ").split()
    ports, seen = [], set()
    for n in names:
        bus = re.match(r"^(reg_addr|reg_wdata|reg_rdata)(\d+)$", n)
        base = bus.group(1) if bus else n
        if base in seen:
            continue
        seen.add(base)
        width = sum(1 for x in names if re.match(rf"^{base}\d+$", x)) if bus else 0
        ports.append((base, width))
    rtl = (ROOT / "rtl/gielo_logic.sv").read_text()
    for name, width in ports:
        if name not in PORTS:
            fail(f"gielo_pll's port {name} has no entry in doc/datasheet.py")
        if name.startswith("reg_") and not re.search(rf"\b{name}\b", rtl):
            fail(f"gielo_pll's port {name} is not a port of rtl/gielo_logic.sv")
    missing = set(PORTS) - seen
    if missing:
        fail(f"doc/datasheet.py describes ports that gielo_pll lacks: {', '.join(sorted(missing))}")
    return ports


def rtl_params():
    out = {}
    for f in ("gielo_seq.sv", "gielo_fbdom.sv", "gielo_logic.sv"):
        out.update({k: int(v) for k, v in
                    re.findall(r"parameter int (\w+)\s*=\s*(\d+)", (ROOT / "rtl" / f).read_text())})
    need = ["P_BIAS", "P_LDO", "P_CODE", "P_BLANK", "P_OKRUN", "P_SETTLE", "W_LOG2", "P_LOCK", "LOL_HITS", "LOL_WIN",
            "SUM_LIM", "P_WD", "CHECK_WIN", "CHECK_TOL", "W_SRCH1", "W_SRCH2", "W_SRCH3"]
    lacking = [k for k in need if k not in out]
    if lacking:
        fail(f"rtl/ lacks the parameters {', '.join(lacking)}")
    return out


def check_registers():
    regs = (ROOT / "rtl/gielo_regs.sv").read_text()
    read_map = regs[regs.index("always_comb"):]
    in_rtl = {int(a, 16) for a in re.findall(r"4'h([0-9a-f]):", read_map)}
    in_doc = {int(a, 16) for a, *_ in REGISTERS}
    if in_rtl != in_doc:
        fail(f"rtl/gielo_regs.sv reads addresses {sorted(in_rtl)}, doc/datasheet.py lists {sorted(in_doc)}")


# the run

def rows():
    locked = tomllib.loads((ROOT / "signoff/gielo.limits.toml").read_text()).get("spec", [])
    own = tomllib.loads((ROOT / "signoff/gielo.toml").read_text()).get("spec", [])
    return locked, own


def values(run):
    out = {}
    with (run / "spec/values.csv").open() as f:
        for r in csv.DictReader(f):
            corner = r["where"].split(",")[0].split(" sample")[0].strip()
            if corner not in CORNERS:
                fail(f"{run}/spec/values.csv: unknown corner in '{r['where']}'")
            out.setdefault(r["row"], []).append((corner, r["where"], float(r["value"])))
    return out


def limit(spec):
    return " ".join(x for x in (f"≥ {spec['min']:g}" if "min" in spec else "",
                                f"≤ {spec['max']:g}" if "max" in spec else "") if x)


def condition(spec, found):
    corners = [c for c in CORNERS if any(x[0] == c for x in found)]
    where = "every corner" if len(corners) == len(CORNERS) else ", ".join(corners)
    if spec.get("statistic"):
        return f"{where}, {spec['statistic']} of {spec.get('samples', '?')} mismatch samples"
    if spec.get("samples"):
        return f"{where}, {spec['samples']} mismatch samples each"
    return where


def status(spec, item, pending, found):
    if item is None:
        if not spec.get("stretch"):
            fail(f"the run's report has no verdict for the row {spec['name']}")
        if not found:
            return "not built (stretch row)"
        vals = [v for _, _, v in found]
        missed = ("max" in spec and max(vals) > spec["max"]) or ("min" in spec and min(vals) < spec["min"])
        return "unmet, stretch row, pending" if missed else "met (stretch row)"
    if item["status"] == "pass":
        return "met"
    listed = re.search(rf"^gielo:spec:{spec['name']}\s+(\S+ \S+)", pending, re.M)
    if not listed:
        return "unmet"
    return "not built" if listed.group(1).startswith("not built") else "unmet, pending"


def char_table(specs, got, items, pending):
    lines = ["| parameter | condition | min | typ (tt) | max | unit | limit | status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        found = got.get(spec["name"], [])
        vals = [v for _, _, v in found]
        tt = [v for c, _, v in found if c == "tt"]
        typ = None
        if tt:
            typ = tt[0] if len(tt) == 1 else (max(tt) if "max" in spec else min(tt))
        lines.append("| " + " | ".join([
            spec.get("about", spec["name"]).replace("|", "/") + f" ({spec['name']})",
            condition(spec, found) if found else "",
            fmt(min(vals)) if len(vals) > 1 else "", fmt(typ), fmt(max(vals)) if len(vals) > 1 else "",
            spec.get("unit", ""), limit(spec), status(spec, items.get(spec["name"]), pending, found)]) + " |")
    return "\n".join(lines)


def pending_rows():
    out = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        out.append((key, reason.strip()))
    if not out:
        fail("signoff/pending lists nothing; the datasheet's section on what is not signed off needs it")
    return out


def power_section(run, args):
    if args.power:
        if not args.power_run:
            fail("--power needs --power-run, the name of the run that wrote it")
        figs, source = figures(Path(args.power)), args.power_run
    else:
        figs, source = figures(run / "spec/loop/tt/command.log"), None
    blocks = {k[len("power_"):-len("_mw")]: v for k, v in figs.items()
              if k.startswith("power_") and k.endswith("_mw") and k != "power_mw"}
    if not blocks:
        fail(f"no power_<block>_mw figure in {args.power or run / 'spec/loop/tt/command.log'}: the loop bench "
             "of that run predates the power by block (give --power FILE --power-run TEXT)")
    total = figs.get("power_mw")
    if total is None:
        fail(f"no power_mw in {args.power or run / 'spec/loop/tt/command.log'}")
    names = {"bias": "bias", "ldo": "LDO with the VCO behind it", "pfd": "PFD", "cp": "charge pump",
             "pkdet": "peak detector", "div2q": "quadrature divider div2q", "div2": "div2 and its dummy",
             "fbbuf": "fbbuf and its dummy", "tspc8": "TSPC divide-by-eight", "outbuf_i": "lane buffer I",
             "outbuf_ib": "lane buffer Ib", "outbuf_q": "lane buffer Q", "outbuf_qb": "lane buffer Qb"}
    lines = ["| block | power (mW) | share |", "|---|---|---|"]
    for b, v in blocks.items():
        lines.append(f"| {names.get(b, b)} | {v:.4g} | {100 * v / total:.1f} % |")
    lines.append(f"| sum of the blocks | {sum(blocks.values()):.4g} | {100 * sum(blocks.values()) / total:.1f} % |")
    lines.append(f"| supply (row power) | {total:.4g} | |")
    text = ("Power at tt (1.80 V, 27 °C) is the average supply power of the whole transistor loop over the last "
            "five of its ten reference cycles in lock, with all four phases on their lane loads. Each block's "
            "share is read through a 0 V source in series with its supply pin in gielo_core over the same "
            "window. The logic is not in this total, since its power comes from its flow (row logic_power).")
    if source:
        text += f" These figures come from {source}, not from the run named above."
    return text + "\n\n" + "\n".join(lines)


def jitter_section(run):
    keys = [("jitter_vco_ps", "VCO"), ("jitter_pump_ps", "pump"), ("jitter_filter_ps", "loop filter"),
            ("jitter_ldo_ps", "LDO"), ("jitter_reference_ps", "reference"),
            ("jitter_rms_ps", "total of these (row jitter)"),
            ("jitter_alloc_dividers_buffers_ps", "dividers, PFD and buffers (the plan's allocation)"),
            ("jitter_with_allocations_ps", "total with that allocation"),
            ("jitter_worst_fref_mhz", "worst lock point, fref (MHz)"),
            ("jitter_worst_kvco_mhz_per_v", "Kvco there (MHz/V)")]
    per = {c: figures(run / f"spec/loop/{c}/command.log") for c in CORNERS}
    lines = ["| source (ps rms, 10 kHz to 75 MHz) | " + " | ".join(CORNERS) + " |", "|---" * 6 + "|"]
    for k, name in keys:
        if not all(k in per[c] for c in CORNERS):
            fail(f"{k} is missing from a loop bench's command.log in {run}/spec/loop")
        lines.append(f"| {name} | " + " | ".join(fmt(per[c][k]) for c in CORNERS) + " |")
    return "\n".join(lines)



# the published 65 nm design, typed in from its report ("A Low Power VCO for Bluetooth Frequency Synthesizer",
# M.Tech report, IIT Madras, 2016), each with its chapter
PUBLISHED = {
    "coil": "2 nH, Q 21 at 5 GHz. Tank Q about 19 with the bank, Rp about 1.19 kΩ (chapter 2).",
    "bank": "4 bits of MOM, 40 to 320 fF a bit single-ended (chapter 2).",
    "supply": "1 V from an LDO on 1.2 V (chapters 2 and 3).",
    "loop": "The detector gives a one-bit flag, tripping at 1 V differential peak to peak. The tail bank is set "
            "from outside, from tables of the codes per corner (chapters 4 and 6).",
    "range": "4.8 to 4.97 GHz (abstract). The appendix's tables list bands from 4.66 GHz at ff to 5.16 GHz at ss, "
             "post-layout (chapters 5 and 6).",
    "pn1": "Not given as a number. Chapters 2 and 5 show it only as plots (figures 2.14 and 5.7).",
    "pn2": "−115.8 to −119.7 dBc/Hz on the codes that meet the Bluetooth limit (−116.5 to −118.6 at tt), "
           "−112.5 dBc/Hz at worst, at 4.66 to 5.16 GHz, post-layout (chapter 6).",
    "current": "VCO about 550 µA, LDO 360 µA, 1.2 mA with the detector (chapter 7). The VCO takes 226 to 613 µW "
               "at 1 V in the appendix's tables (chapter 6).",
    "swing": "0.5 to 1.48 V differential peak to peak over the appendix's tables (chapter 6).",
}


def log_interp(x, xs, ys):
    """ys at x, linear in log10 of the grid xs (ascending)."""
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            a = (math.log10(x) - math.log10(xs[i])) / (math.log10(xs[i + 1]) - math.log10(xs[i]))
            return ys[i] + a * (ys[i + 1] - ys[i])
    fail(f"{x:g} Hz lies outside the noise budget's grid")


def num(x, form=".4g"):
    return format(x, form).replace("-", "−")


def span(per, unit="", form=".4g"):
    """'a to b' over the corners, with the corner of each end."""
    lo = min(per, key=per.get)
    hi = max(per, key=per.get)
    return f"{num(per[lo], form)} ({lo}) to {num(per[hi], form)}{unit} ({hi})"


def published_section(run, got, run_name):
    coil = (ROOT / "spice/coil.spice").read_text()
    m = re.search(r"lcoil=([\d.]+)n rs_coil=\{2\*3\.14159265\*([\d.]+)e9\*lcoil/(\d+)\}", coil)
    if not m:
        fail("spice/coil.spice: no .param lcoil and rs_coil of the form the datasheet reads")
    lcoil, fq, q = float(m.group(1)), float(m.group(2)), int(m.group(3))
    rp = q * 2 * 3.14159265 * fq * lcoil

    vco = (ROOT / "xschem/vco.sch").read_text()
    units = [int(u) for u in re.findall(r"name=CBP\d model=cap_mim_m3_1 W=[\d.]+ L=[\d.]+ MF=(\d+)", vco)]
    unit = re.search(r"1 unit MIM of ([\d.]+) um square \(([\d.]+) fF\)", vco)
    if units != [1, 2, 4, 8] or not unit:
        fail("xschem/vco.sch: the bank is not four binary bits of one cap_mim_m3_1 unit as the datasheet says")
    side, cunit = float(unit.group(1)), float(unit.group(2))

    vdd_vco, fmin, fmax, pn_free, pn_lock, ivco, carrier = {}, {}, {}, {}, {}, {}, {}
    for c in CORNERS:
        folder = run / "spec/loop" / c
        figs = figures(folder / "command.log")
        if "vdd_vco_v" not in figs:
            fail(f"{folder}/command.log has no vdd_vco_v")
        vdd_vco[c] = figs["vdd_vco_v"]
        noise = json.loads(read(folder / "phase_noise.json"))
        f = noise["offset_hz"]
        pn_free[c] = [log_interp(x, f, noise["l_dbc_hz"]["vco_free_running"]) for x in (1e6, 2e6)]
        pn_lock[c] = [log_interp(x, f, noise["l_dbc_hz"]["total"]) for x in (1e6, 2e6)]
        carrier[c] = 32 * noise["fref_mhz"] / 1e3
        table = json.loads(read(folder / "vco_table.json"))
        used = [int(b) for b in table["tail_per_band"]]
        amps = [x for b in used for x in table["ivco_ma"][b] if x is not None]
        if not amps:
            fail(f"{folder}/vco_table.json has no VCO current on the bands in use")
        ivco[c] = (min(amps), max(amps))
    for name, into in (("vco_fmin", fmin), ("vco_fmax", fmax)):
        for c, _, v in got.get(name, []):
            into[c] = v
    swing = {c: v for c, _, v in got.get("swing_min", [])}, {c: v for c, _, v in got.get("swing_max", [])}
    if set(fmin) != set(CORNERS) or set(fmax) != set(CORNERS) or any(set(s) != set(CORNERS) for s in swing):
        fail(f"{run}/spec/values.csv lacks vco_fmin, vco_fmax, swing_min or swing_max at some corner")
    covered = all(fmin[c] <= 4.8 and fmax[c] >= 5.0 for c in CORNERS)
    swing_lo, swing_hi = min(swing[0].values()), max(swing[1].values())
    amp_lo, amp_hi = min(a for a, _ in ivco.values()), max(b for _, b in ivco.values())

    def pn(per, k):
        return (f"{num(per['tt'][k], '.1f')} dBc/Hz at tt, "
                f"{span({c: v[k] for c, v in per.items()}, ' dBc/Hz', '.1f')} over the corners")

    rows = [
        ("coil", PUBLISHED["coil"],
         f"{lcoil:g} nH pi model, Q {q} at {fq:g} GHz, Rp {rp:.0f} Ω differential (`spice/coil.spice`)."),
        ("bank capacitors", PUBLISHED["bank"],
         f"4 binary bits of cap_mim_m3_1 (MIM), 1, 2, 4 and 8 units of {side:g} µm square, {cunit:g} to "
         f"{8 * cunit:.0f} fF a bit on each tank node (`xschem/vco.sch`)."),
        ("supply", PUBLISHED["supply"],
         f"vdd_vco {span(vdd_vco, ' V', '.3g')} from an LDO on vdd18, 1.8 V ±5 % (the corner's bench)."),
        ("amplitude loop", PUBLISHED["loop"],
         "The sequencer steps the tail code until the detector trips at 0.82 V differential peak, at start-up and "
         "again on the chosen band (Operation)."),
        ("tuning range", PUBLISHED["range"],
         f"{fmin['tt']:.3f} to {fmax['tt']:.3f} GHz at tt. Over the corners the bottom lies at "
         f"{span(fmin, ' GHz')} and the top at {span(fmax, ' GHz')}"
         + (", so 4.8 to 5.0 GHz is covered at every corner" if covered else "") + " (rows vco_fmin, vco_fmax)."),
        ("phase noise at 1 MHz", PUBLISHED["pn1"],
         f"Free-running VCO {pn(pn_free, 0)}. In lock, from the budget's sources, {pn(pn_lock, 0)}. Estimates."),
        ("phase noise at 2 MHz", PUBLISHED["pn2"],
         f"Free-running VCO {pn(pn_free, 1)}. In lock, from the budget's sources, {pn(pn_lock, 1)}. Estimates."),
        ("current", PUBLISHED["current"],
         f"VCO core {ivco['tt'][0]:.2f} to {ivco['tt'][1]:.2f} mA at tt, {amp_lo:.2f} to {amp_hi:.2f} mA over "
         "the corners, at the calibrated tail code on the bands in use (VCO bench). The LDO and the detector "
         "are in Power by block."),
        ("swing", PUBLISHED["swing"],
         f"{swing[0]['tt']:.3f} to {swing[1]['tt']:.3f} V differential peak at tt, {swing_lo:.3f} to "
         f"{swing_hi:.3f} V over the corners, or {2 * swing_lo:.2f} to {2 * swing_hi:.2f} V peak to peak (rows "
         "swing_min, swing_max)."),
    ]
    lines = ["| | published 65 nm design | Gielo on sky130A |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    text = [
        "Gielo's VCO carries the design of \"A Low Power VCO for Bluetooth Frequency Synthesizer\" (M.Tech report, "
        "IIT Madras, 2016) from 65 nm CMOS to sky130A. The topology is the report's: a complementary "
        "cross-coupled pair, voltage-biased behind its own LDO (chapters 2 and 3), a 4-bit switched bank with a "
        "MOS varactor, and a 2-bit tail resistor bank set from a peak detector (chapter 4). The published "
        "figures below are typed in from the report, each with its chapter. Gielo's figures come from the run "
        f"named at the top ({run_name}) or from the source file named beside them.",
        "\n".join(lines),
        f"The coil is the specification's pi model of Q {q}, against the report's library inductor of Q 21. With "
        f"the same 2 nH the tank's parallel resistance falls from about 1.19 kΩ to {rp:.0f} Ω, so a given swing "
        "takes about twice the current. Gielo also calibrates to a larger swing (a trip at 0.82 V differential "
        "peak, 1.64 V peak to peak, against the report's 1 V peak to peak), and its core draws "
        f"{amp_lo / 0.55:.1f} to {amp_hi / 0.55:.1f} times the report's 550 µA.",
        "The bank is built of cap_mim_m3_1, the kit's MIM capacitor, as the specification asks, where the report "
        "chose MOM for its density and Q. The MIM's capacitance moves by about ±11.5 % over corners (Gielo "
        "architecture, Budgets), so the bank's step and overlap are measured at every corner (rows band_overlap, "
        "vco_fmin, vco_fmax) and not assumed.",
        "The report runs its VCO from 1 V through an LDO on 1.2 V. Gielo has one 1.8 V rail and the kit's 1.8 V "
        "devices, whose thresholds lie near 0.5 V, so the complementary core needs more headroom, and its LDO "
        "gives vdd_vco of about 1.5 V. At the slow corners that leaves the regulator too little room (design "
        "review CR-2, listed under Not signed off).",
        "The report's detector gives a one-bit flag, and its tail bank is set from outside, from tables of the "
        "codes per corner. In Gielo the sequencer reads the detector and steps the tail code itself, so current "
        "and swing follow the corner on chip. This amplitude calibration is the technique that the "
        "specification names.",
        "The report gives phase noise at 2 MHz in its tables and at 1 MHz only in plots, so the table has no "
        "published figure at 1 MHz. Gielo's phase noise is the noise budget's estimate at the worst lock point of "
        f"each corner ({carrier['tt']:.3f} GHz at tt), read from the corner's bench's `phase_noise.json` and "
        "interpolated on its grid, not a periodic-noise simulation. The free-running figure is the VCO alone "
        "(its devices, the coil and the varactor bias, without the LDO), the figure to set beside the report's. "
        "The figure in lock counts every source that the budget simulates.",
    ]
    return "\n\n".join(text)


def divider_section(build):
    run = build / "signoff/div2q"
    rep = json.loads(read(run / "report.json"))
    checks = rep.get("checks", {})
    lines = ["| check | result |", "|---|---|"]
    for name in ("drc", "lvs", "pex"):
        for item in checks.get(name, {}).get("items", []):
            lines.append(f"| {name} | {item['status']}: {item['text']} |")
    for item in checks.get("spec", {}).get("items", []):
        lines.append(f"| row {item['name']} | {item['status']}: {item['text']} |")
    if len(lines) == 2:
        fail(f"{run}/report.json has no drc, lvs, pex or spec items")
    return rep.get("verdict", "?"), "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description="Write the datasheet from a sign-off run of signoff/gielo.toml and "
                                 "signoff/div2q.toml.")
    ap.add_argument("--build", default=str(ROOT / "build"),
                    help="a build folder that holds signoff/gielo and signoff/div2q")
    ap.add_argument("--run", default=None, help="the run's name, e.g. 'clean-clone .ci/run of commit X, DATE'")
    ap.add_argument("--power", default=None, help="a log with the power_*_mw figures of another run")
    ap.add_argument("--power-run", default=None)
    ap.add_argument("--out", default=str(ROOT / "doc/datasheet.md"), help="the datasheet, with its plots beside it")
    args = ap.parse_args()
    build = Path(args.build)
    run = build / "signoff/gielo"
    report = json.loads(read(run / "report.json"))
    read(run / "spec/values.csv")
    run_name = args.run or f"the sign-off run in {build}"
    for png in PLOTS:
        if not (Path(args.out).parent / png).is_file():
            fail(f"{png} is missing beside {args.out}: make plots first")

    ports = top_ports()
    p = rtl_params()
    check_registers()
    locked, own = rows()
    got = values(run)
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    pending = (ROOT / "signoff/pending").read_text()
    corners = tomllib.loads((ROOT / "signoff/gielo.limits.toml").read_text())["corner"]
    loop_tt = figures(run / "spec/loop/tt/command.log")
    div_verdict, div_table = divider_section(build)
    cold = [v for _, _, v in got.get("cold_start", [])]
    cycle = (2 / 156.25e6, 2 / 150e6)

    def us(n):
        return f"{n * cycle[0] * 1e6:.2f} to {n * cycle[1] * 1e6:.2f} µs"

    out = []
    w = out.append
    w("# Gielo receive-clock PLL")
    w("")
    w(f"<!-- generated by doc/datasheet.py (make datasheet) from {run_name}; edit the generator, not this "
      "file -->")
    w("")
    w("Gielo is the receive-clock PLL of a four-lane 4.8 to 5.0 Gb/s serial link on SKY130 (sky130A). It is an "
      "integer-N charge-pump PLL that multiplies a reference of 150 to 156.25 MHz by 32. Its LC VCO runs at "
      "4.8 to 5.0 GHz, and a CML quadrature divide-by-two gives every lane four phases (I, Q, Ib, Qb) at 2.4 "
      "to 2.5 GHz for half-rate data and edge sampling. Each phase drives a lane load of four lane inputs of "
      "30 fF and 150 fF of wire. The block runs from one 1.8 V rail (±5 %) from −40 to 105 °C.")
    w("")
    w("The VCO is a complementary cross-coupled pair behind its own LDO, tuned by a 4-bit MIM bank (16 bands) "
      "and a MOS varactor of three AC-coupled sections. Its tail is a 2-bit resistor bank, and a peak detector "
      "on the tank sets it at start-up, so current and swing follow the corner instead of a worst-case bias. "
      "The feedback path is a second CML divide-by-two on I (an identical dummy loads Q), a CML-to-CMOS buffer "
      "and a TSPC divide-by-eight. A tri-state PFD drives a charge pump with a replica-bias amplifier into a "
      "passive second-order filter. The logic, clocked at the reference divided by two, calibrates the "
      "amplitude, searches the band, closes the loop and watches lock.")
    w("")
    w(f"Every figure here comes from {run_name}: `signoff run signoff/gielo.toml` at the five corners "
      f"(verdict {report.get('verdict', '?')}) and `signoff run signoff/div2q.toml` for the drawn divider "
      f"(verdict {div_verdict}), unless a section names another run. Random jitter is an estimate from the noise "
      "budget, because ngspice has no periodic noise analysis.")
    w("")

    w("## Ports")
    w("")
    w("The top level is the subcircuit gielo_pll in `spice/gielo_pll.spice`, with the logic "
      "(`rtl/gielo_logic.sv`) inside it. A bus bit is spelled without brackets in SPICE (reg_addr3 is "
      "reg_addr[3]).")
    w("")
    w("| port | direction | domain or level | function |")
    w("|---|---|---|---|")
    for name, width in ports:
        d, level, fn = PORTS[name]
        label = f"{name}[{width - 1}:0]" if width else name
        w(f"| {label} | {d} | {level} | {fn} |")
    w("")

    w("## Operation")
    w("")
    w("### Start-up")
    w("")
    w(f"After rst_n is released the sequencer raises bias_en with bias_fast, which bypasses the bias filters, "
      f"and after {p['P_BIAS']} cycles of ref/2 ({us(p['P_BIAS'])}) it enables the LDO and holds vctrl at vmid "
      f"through the pump. The LDO soft-starts for {p['P_LDO']} cycles ({us(p['P_LDO'])}), and then vco_en "
      "starts the oscillator. bias_fast stays high through the amplitude calibration, so the varactor bias "
      "recovers from the VCO's start before the first search window.")
    w("")
    w("### Amplitude calibration")
    w("")
    w(f"The tail code steps from 0 to 3, each code held {p['P_CODE']} cycles, until the detector's amp_ok "
      f"reads high in each of the last {p['P_OKRUN']} cycles of a hold (never in the first {p['P_BLANK']} "
      "cycles after vco_en or a tail change). The first code that trips is kept, so the swing lies between the "
      "trip and one tail step above it. If code 3 never trips the sequencer stops in FAIL with amp_fail set, and "
      "neither searches nor locks until a restart.")
    w("")
    w("### Band search")
    w("")
    wins = [2 ** p[k] for k in ("W_SRCH1", "W_SRCH2", "W_SRCH3", "W_LOG2")]
    w(f"With vctrl held at vmid the search starts at band 8 and takes four binary steps. Each step settles for "
      f"{p['P_SETTLE']} cycles and then counts the feedback clock divided by two over a window of "
      f"{wins[0]}, {wins[1]}, {wins[2]} and {wins[3]} cycles of ref/2 in turn, so a count equal to the window's "
      "length is on target and a higher count means the VCO is fast and needs more capacitance. The first steps "
      "split 8, 4 and 2 bands, so their shorter windows take a wrong bit only when the target lies within a "
      "count of the band read. The search ends on the last band that read fast (c), and keeps c or c+1, "
      f"whichever read nearer the target on counts scaled to {wins[3]} cycles. The amplitude calibration then "
      f"runs again on that band, and a check over up to {p['CHECK_WIN']} windows of {2 ** p['W_LOG2']} cycles "
      f"moves the band one code towards the target, once, if the summed count is off by more than "
      f"{p['CHECK_TOL']}; it also mends a wrong early bit. Hold is then released and the loop closes. A window "
      "with no feedback edge sets fb_dead and FAIL. COUNT_LO and COUNT_HI read the last window's count "
      "unscaled.")
    w("")
    w("### Lock and loss of lock")
    w("")
    w(f"lock rises after {p['P_LOCK']} successive ref/2 cycles with perr low and the feedback alive. perr is the "
      "PFD's flag for an UP or DN pulse longer than its threshold delay, which is longer than 0.4 ns. With the "
      "pump as load, a steady 1 ns phase error at ss_hot does not raise perr, so lock can rise with such an "
      "error, and loss of lock then rests on the window counts. That figure comes from a deck outside the "
      "sign-off and the Makefile (the PFD in gielo_core's load, the kit's cells extracted). In lock the band and "
      "tail stay frozen. Lock is lost "
      f"when perr is seen in {p['LOL_HITS']} of the last {p['LOL_WIN']} cycles, or when the running sum of the "
      f"window counts' error leaves ±{p['SUM_LIM']}, so a slow slip is caught even while perr pulses. amp_ok "
      "is never read for lock. With CTRL bit 1 set (the default) a loss of lock restarts the search. The "
      "cold-start time from reset release to lock, calibration and search included, is "
      + (f"{min(cold):.4g} to {max(cold):.4g} µs over the corners (row cold_start)." if cold
         else "not in this run (row cold_start)."))
    w("")
    w("### Reference loss")
    w("")
    w(f"A watchdog clocked by the feedback divided by two clears lock, forces hold and sets ref_lost at once "
      f"when no ref/2 edge has come for {p['P_WD']} of its cycles. When the reference returns the sequencer "
      "searches again.")
    w("")
    w("### Overrides and restart")
    w("")
    w("The registers override band, tail and hold, each with its own enable. The hold override also turns the "
      "pump on, so the loop can be run with codes set by hand. A write of 1 to CTRL bit 0 restarts the whole "
      "sequence and clears the status flags.")
    w("")

    w("## Registers")
    w("")
    w("The register port runs on reg_clk, the chip's clock, so status reads without a reference. A write takes "
      "place on a rising reg_clk with reg_we high. The address is 4 bits and the data 8 bits. Unlisted bits "
      "read 0.")
    w("")
    w("| address | register | access | bits | reset | function |")
    w("|---|---|---|---|---|---|")
    for r in REGISTERS:
        w("| " + " | ".join(r) + " |")
    w("")
    w("| STATE | meaning |")
    w("|---|---|")
    for n, meaning in STATES:
        w(f"| {n} | {meaning} |")
    w("")

    w("## Electrical characteristics")
    w("")
    w("The corners of the sign-off are listed below. The skewed corners sf and fs are not signed off.")
    w("")
    w("| corner | process | supply (V) | temperature (°C) | resistors, capacitors |")
    w("|---|---|---|---|---|")
    for c in corners:
        w(f"| {c['name']} | {c['process']} | {c['vdd']:.2f} | {c['temp']} | "
          f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
    w("")
    w("Each row below is a row of the specification as signoff judges it. Min and max are taken over the "
      "corners and mismatch samples, and typ is the figure at tt (for a row with samples its worst sample, for "
      "a sigma row its sigma). A row marked pending is listed in `signoff/pending` with its reason.")
    w("")
    w(char_table(locked, got, items, pending))
    w("")
    w("The project's own rows check the review's findings and the blocks' own budgets.")
    w("")
    w(char_table(own, got, items, pending))
    w("")
    w("The row perr_caught is read on the PFD bench's 10 fF loads; with the pump as load, a steady 1 ns error "
      "at ss_hot is not flagged.")
    w("")

    w("## Power by block")
    w("")
    w(power_section(run, args))
    w("")

    w("## Jitter by source")
    w("")
    w("Jitter is integrated from 10 kHz to 75 MHz at the worst lock point of each corner. The VCO's noise "
      "comes from charge kicks and .noise at the cycle's bias points, the pump, filter and LDO from .noise, and "
      "the reference is −130 dBc/Hz at 10 kHz with a −150 dBc/Hz floor. The dividers, PFD and lane buffers are "
      "not simulated for noise, and are carried as the plan's allocation.")
    w("")
    w(jitter_section(run))
    w("")

    w("## The drawn divider")
    w("")
    w("div2q is the one drawn block (`layout/div2q.tcl`). Every bench of the loop's sign-off simulates its "
      "extracted netlist.")
    w("")
    w(div_table)
    w("")

    w("## The VCO against its published design")
    w("")
    w(published_section(run, got, run_name))
    w("")

    w("## Not signed off")
    w("")
    w("The skewed corners sf and fs are outside the sign-off, which covers five corners, and no bench of this "
      "run simulates them. "
      + ("The stretch row supply_jitter (20 mV of 1 MHz ripple on vdd18) is measured by the ripple stage of the corner's bench. "
         if got.get("supply_jitter") else "The stretch row supply_jitter has no figure in this run. ")
      + "Every row or part that is unmet or not built is listed in `signoff/pending`, as follows.")
    w("")
    w("| item | reason |")
    w("|---|---|")
    for key, reason in pending_rows():
        w(f"| {key} | {reason.replace('|', '/')} |")
    w("")

    w("## Plots")
    w("")
    w("Each plot names its generator (`doc/plots.py`, or `doc/div2q_layout.py` for the layout) and its run.")
    w("")
    w("![VCO tuning at every corner](tuning_corners.png)")
    w("")
    w("![Settling and lock at tt](lock_tt.png)")
    w("")
    w("![Phase noise by source at tt](phase_noise_tt.png)")
    w("")
    w("![div2q layout](div2q_layout.png)")
    w("")
    if "power_mw" not in loop_tt:
        fail(f"{run}/spec/loop/tt/command.log has no power_mw")
    Path(args.out).write_text("\n".join(out))
    print(f"wrote {args.out} from {run}")


if __name__ == "__main__":
    main()
