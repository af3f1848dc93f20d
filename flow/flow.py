#!/usr/bin/env python3
"""The logic's flow bench: rtl/ through OpenROAD-flow-scripts on sky130hd (flow/config.mk), then the routed
block's timing at the slow and fast corners with the constraints' derate, DRC in KLayout and Magic, LVS in Magic
and Netgen, antennas and power.

    python3 flow/flow.py            (runs in build/flow/; under signoff, in $SIGNOFF_DIR)

Power is read at the typical corner with the activity of flow/activity_tb.v: the routed netlist in Icarus
through reset, amplitude calibration, band search, the check window and 12 us of lock, with refclk at
156.25 MHz (ref/2 at 78.125 MHz), fb at the oscillator's frequency over 32 and reg_clk at 50 MHz reading the
status registers.  The power is the mean over that whole run.
"""
import os
import re
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g

FLOW = ROOT / "flow"
TOP = "gielo_logic"
CORES = 2
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"
DERATE = {"late": 1.05, "early": 0.95}
PHYSICAL = re.compile(r"sky130_\w+__(fill|tapvpwrvgnd|decap)_\w+")


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime




def marker(text, name, log, kind=float):
    found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise g.BenchError(f"{log}: expected one line '{name} <value>', found {len(found)}")
    try:
        return kind(found[0])
    except ValueError:
        raise g.BenchError(f"{log}: '{name} {found[0]}' is not a number")


def openroad(script, folder, name, timeout=600):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    out = g.run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(path)], folder, log, timeout)
    if "DONE" not in out.split():
        raise g.BenchError(f"openroad stopped before the end of {path} (log {log})")
    return out, log


def magic(script, folder, name, timeout=900):
    path = folder / f"{name}.tcl"
    path.write_text(script + 'puts "DONE"\nquit -noprompt\n')
    log = folder / f"{name}.log"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    out = g.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(path)], folder, log, timeout)
    if "DONE" not in out.split():
        raise g.BenchError(f"magic stopped before the end of {path} (log {log})")
    return out, log


# ---- the flow

# The block's pins on each routing layer, also written as that layer's drawing (datatype 20) in the GDS.
PIN_DRAWING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}


def pin_tech(flow_home, out):
    """The platform's KLayout tech with each pin shape also on its layer's drawing.  The router counts a pin as
    metal, so a via dropped on a met3 pin leaves a pad under met3's least area (m3.6) unless the pin is drawn."""
    template = Path(flow_home) / "platforms" / "sky130hd" / "sky130hd.lyt"
    try:
        text = template.read_text()
    except OSError as e:
        raise g.BenchError(f"the platform's KLayout tech can't be read: {e}")
    last = "'via.pin : 68/58'"
    if text.count(last) != 1:
        raise g.BenchError(f"{template}: expected one layer-map entry {last}, found {text.count(last)}")
    extra = "".join(f";'+{name}.pin : {layer}/20'" for name, layer in PIN_DRAWING.items())
    out.write_text(text.replace(last, last + extra))
    return out


def orfs(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise g.BenchError(f"FLOW_HOME={flow_home!r} holds no OpenROAD-flow-scripts Makefile")
    work.mkdir(parents=True)
    tech = pin_tech(flow_home, work / "sky130hd_pins_drawn.lyt")
    g.run_tool(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={CORES}", f"KLAYOUT_TECH_FILE={tech}", "TMPDIR=/tmp"], work, work / "orfs.log", 1800)
    results = work / "results" / "sky130hd" / TOP / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise g.BenchError(f"the flow finished without {results / name}")
    return results


def lib(corner):
    return Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def design_loader(results, corner):
    # one corner a session, with the tree's latencies (the SDC reads ::clock_tree_built)
    return f"""read_db {results / '6_final.odb'}
read_liberty {lib(corner)}
set ::clock_tree_built 1
read_sdc {FLOW / 'constraint.sdc'}
read_spef {results / '6_final.spef'}
if {{[llength [all_clocks]] != 5}} {{ error "expected 5 clocks, found [llength [all_clocks]]" }}
"""


# ---- the checks

def derate(sdc):
    # the weakest late and early factors on cell and net delays, from the constraints as OpenSTA writes them back
    factors = {}
    for line in sdc.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        side = flags & {"early", "late"}
        try:
            factor = float(values[0])
        except (IndexError, ValueError):
            raise g.BenchError(f"{sdc}: can't read '{line}'")
        if len(side) != 1:
            raise g.BenchError(f"{sdc}: '{line}' is neither early nor late")
        side = side.pop()
        if len(values) > 1:
            # instances and nets may only be derated further than the whole block
            if (factor < DERATE["late"]) if side == "late" else (factor > DERATE["early"]):
                raise g.BenchError(f"{sdc}: '{line}' derates named objects less than {DERATE[side]}")
            continue
        kinds = flags & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
        paths = flags & {"clock", "data"} or {"clock", "data"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[kind, path, edge, side] = factor
    weakest = {}
    for side, pick in (("late", min), ("early", max)):
        weakest[side] = pick(factors.get((kind, path, edge, side), 1.0) for kind in ("cell_delay", "net_delay")
                             for path in ("clock", "data") for edge in ("rise", "fall"))
    if weakest["late"] < DERATE["late"] or weakest["early"] > DERATE["early"]:
        raise g.BenchError(f"{sdc}: cell and net delays are derated late by {weakest['late']:.4f} and early by "
                           f"{weakest['early']:.4f}, not the specification's {DERATE['late']} and {DERATE['early']}")
    return weakest


def timing(results, folder, corner):
    folder.mkdir()
    script = design_loader(results, CORNERS[corner]) + """
write_sdc -no_timestamp constraints.sdc
report_checks -path_delay max -group_path_count 5 -digits 4 > setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > hold.rpt
puts "SETUP [format %.4f [worst_slack -max]]"
puts "HOLD [format %.4f [worst_slack -min]]"
puts DONE
"""
    out, log = openroad(script, folder, f"sta_{corner}")
    factors = derate(folder / "constraints.sdc")
    stated = (f"Derate on cell and net delays, as OpenSTA holds it (constraints.sdc): "
              f"late {factors['late']:.4f}, early {factors['early']:.4f}")
    for name in ("setup.rpt", "hold.rpt"):
        report = folder / name
        report.write_text(f"{stated}\n\n{report.read_text()}")
    return marker(out, "SETUP", log), marker(out, "HOLD", log), factors


def drc_klayout(results, folder):
    folder.mkdir()
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = folder / "klayout.lyrdb"
    g.run_tool(["klayout", "-b", "-r", str(deck), "-rd", f"input={results / '6_final.gds'}", "-rd", f"top_cell={TOP}",
         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
        folder, folder / "klayout.log", 900)
    try:
        tree = ET.parse(report)
    except (OSError, ET.ParseError) as e:
        raise g.BenchError(f"KLayout's DRC report {report} can't be read: {e}")
    rules = tree.findall("./categories/category")
    if len(rules) < 100:
        raise g.BenchError(f"KLayout's DRC report {report} names only {len(rules)} rules: the deck did not run whole")
    return len(tree.findall("./items/item"))


def drc_magic(results, folder):
    folder.mkdir()
    out, log = magic(f"""gds read {results / '6_final.gds'}
load {TOP}
select top cell
drc style drc(full)
drc check
drc catchup
set boxes 0
foreach {{rule found}} [drc listall why] {{
  puts "RULE [llength $found] $rule"
  incr boxes [llength $found]
}}
puts "BOXES $boxes"
""", folder, "drc")
    return marker(out, "BOXES", log, int)


def lvs(results, folder):
    folder.mkdir()
    openroad(f"""read_db {results / '6_final.odb'}
write_verilog -include_pwr_gnd {folder / 'source.v'}
puts DONE
""", folder, "source")
    magic(f"""gds read {results / '6_final.gds'}
load {TOP}
select top cell
extract no all
extract do aliases
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o {folder / 'layout.spice'} {TOP}
""", folder, "extract")
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    script = folder / "lvs.tcl"
    script.write_text(f"""set layout [readnet spice {folder / 'layout.spice'}]
set source [readnet spice {pdk / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}]
readnet verilog {folder / 'source.v'} $source
lvs "$layout {TOP}" "$source {TOP}" {pdk / 'libs.tech/netgen/sky130A_setup.tcl'} {folder / 'lvs.report'}
""")
    g.run_tool(["netgen", "-batch", "source", str(script)], folder, folder / "netgen.log", 600)
    report = (folder / "lvs.report").read_text() if (folder / "lvs.report").is_file() else ""
    final = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not final:
        raise g.BenchError(f"Netgen's report {folder / 'lvs.report'} has no final result")
    if final[-1].startswith("Circuits match uniquely") and "Property errors" not in report \
            and "Cell pin lists are equivalent" in report:
        return 0
    devices = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", report)
    nets = re.findall(r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets", report)
    missed = sum(abs(int(a) - int(b)) for a, b in devices[-1:] + nets[-1:])
    return max(missed, 1)


def antennas_and_size(results, folder):
    folder.mkdir()
    out, log = openroad(f"""read_db {results / '6_final.odb'}
check_antennas -report_file {folder / 'antenna.rpt'}
set block [ord::get_db_block]
set die [$block getDieArea]
puts "DIE_UM2 [expr {{[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}}]"
set cells 0
foreach inst [$block getInsts] {{
  if {{![regexp {{{PHYSICAL.pattern}}} [[$inst getMaster] getName]]}} {{ incr cells }}
}}
puts "CELLS $cells"
puts DONE
""", folder, "antenna")
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", out)
    if len(nets) != 1:
        raise g.BenchError(f"check_antennas printed no count of net violations (log {log})")
    return int(nets[0]), marker(out, "CELLS", log, int), marker(out, "DIE_UM2", log)


def power(results, folder):
    folder.mkdir()
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    # functional cell models with a 0.1 ns clock-to-output, so the flops' outputs never race their clocks
    g.run_tool(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "activity_tb", "-o", "activity.vvp",
         str(FLOW / "activity_tb.v"), str(results / "6_final.v"), str(cells / "primitives.v"),
         str(cells / "sky130_fd_sc_hd.v")], folder, folder / "iverilog.log", 600)
    out = g.run_tool(["vvp", "-n", "activity.vvp"], folder, folder / "vvp.log", 600)
    seen = re.search(r"^ACTIVITY band (\d+) tail (\d+) lock (\d+) lock_us (\S+)", out, re.M)
    if not seen or seen.group(3) != "1":
        raise g.BenchError(f"the activity run did not end in lock (log {folder / 'vvp.log'})")
    out, log = openroad(design_loader(results, TYPICAL) + f"""
read_vcd -scope activity_tb/dut {folder / 'activity.vcd'}
report_activity_annotation
report_power -digits 6
puts DONE
""", folder, "power")
    annotated = re.search(r"^vcd\s+(\d+)\s*$", out, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", out, re.M)
    if not annotated or not missing or int(missing.group(1)) > 0.02 * int(annotated.group(1)):
        raise g.BenchError(f"the activity reached too few pins of the netlist (log {log})")
    total = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", out, re.M)
    if len(total) != 1:
        raise g.BenchError(f"report_power printed no total (log {log})")
    return float(total[0]) * 1e3, float(seen.group(4))


def main():
    t0 = time.time()
    cpu0 = cpu_children()
    if not os.environ.get("PDK_ROOT") or not (Path(os.environ["PDK_ROOT"]) / "sky130A").is_dir():
        raise g.BenchError(f"no sky130A kit under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}")
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = "/tmp"
    for name in ("orfs", "sta_slow", "sta_fast", "drc_klayout", "drc_magic", "lvs", "antenna", "power"):
        shutil.rmtree(folder / name, ignore_errors=True)   # every run starts afresh: no results are kept

    results = orfs(folder / "orfs")
    flow_wall, flow_cpu = time.time() - t0, cpu_children() - cpu0

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        jobs = {
            "drc_klayout": pool.submit(drc_klayout, results, folder / "drc_klayout"),
            "drc_magic": pool.submit(drc_magic, results, folder / "drc_magic"),
            "lvs": pool.submit(lvs, results, folder / "lvs"),
            "power": pool.submit(power, results, folder / "power"),
            "sta_slow": pool.submit(timing, results, folder / "sta_slow", "slow"),
            "sta_fast": pool.submit(timing, results, folder / "sta_fast", "fast"),
            "antenna": pool.submit(antennas_and_size, results, folder / "antenna"),
        }
        found = {name: job.result() for name, job in jobs.items()}

    setup = {corner: found[f"sta_{corner}"][0] for corner in CORNERS}
    hold = {corner: found[f"sta_{corner}"][1] for corner in CORNERS}
    antenna, cells, area = found["antenna"]
    power_mw, lock_us = found["power"]
    for corner, name in CORNERS.items():
        factors = found[f"sta_{corner}"][2]
        print(f"# {corner} ({name}): setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns, "
              f"derated late {factors['late']:.4f} and early {factors['early']:.4f} on cells and nets")
    print(f"# activity run: lock at {lock_us:.2f} us")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"drc_klayout = {found['drc_klayout']}")
    print(f"drc_magic = {found['drc_magic']}")
    print(f"drc_violations = {found['drc_klayout'] + found['drc_magic']}")
    print(f"lvs_errors = {found['lvs']}")
    print(f"antenna_violations = {antenna}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_wall_s = {flow_wall:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"cpu_s = {cpu_children() - cpu0:.1f}")


if __name__ == "__main__":
    g.main_guard(main)
