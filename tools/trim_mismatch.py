import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
FAMILIES = {
    "all": {"MOSlv", "MOShv", "RES", "CAP", "HBT"},
    "hbt": {"HBT"},
    "res": {"RES"},
    "mos": {"MOSlv", "MOShv"},
    "cap": {"CAP"},
}
SECTIONS = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}
FIGURES = ["code", "untrimmed", "stage1", "stage2", "stage2_vs_1", "offset", "replica", "pin_to_master"]

# CONTROL
# The search of benches/opsearch.sp, then the comparator's trips at the final code
# from a sweep of ishift, a bench source into the replica node. The master diode
# takes most of it, so rep moves only about 0.5 mV per uA. Every figure is in percent
# of its target.
CONTROL = """
.control
foreach bit 3 2 1 0
  alterparam code$bit = 1
  reset
  tran 20p 10n
  let decision = v(cmp_out)[length(v(cmp_out)) - 1]
  if decision > v(vddl)[0] / 2
    alterparam code$bit = 0
    alterparam hold = 50u
  else
    alterparam hold = -50u
  end
end
alterparam hold = 0
reset
op
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let stage1 = 100 * (tail1 / (50 * i(viref)) - 1)
let stage2 = 100 * (tail2 / (60 * i(viref)) - 1)
let master = @q.xdut.xbias.xqm.qnpn13g2[ic] + @q.xdut.xbias.xqm.qnpn13g2[ib]
let replica = 100 * ((v(xdut.rep) / abs(master)) / (50 * v(xdut.tail1) / tail1) - (1 + 1/130))
let pin_to_master = 100 * (abs(master) / i(viref) - 1)
let code = 8 * (v(trim3) gt 0.6) + 4 * (v(trim2) gt 0.6) + 2 * (v(trim1) gt 0.6) + (v(trim0) gt 0.6)
echo "FIGURE code $&code"
echo "FIGURE stage1 $&stage1"
echo "FIGURE stage2 $&stage2"
echo "FIGURE replica $&replica"
echo "FIGURE pin_to_master $&pin_to_master"
let rep = v(xdut.rep)
set rep = "$&rep"
dc ishift -60u 60u 0.2u
let input = v(xdut.xcomparator.tailf) - v(xdut.xcomparator.repf)
meas dc falling find input when v(cmp_out)=0.6 fall=1
set falling = "$&falling"
dc ishift 60u -60u -0.2u
let input = v(xdut.xcomparator.tailf) - v(xdut.xcomparator.repf)
meas dc rising find input when v(cmp_out)=0.6 rise=1
let offset = 100 * (rising + $falling) / 2 / $rep
echo "FIGURE offset $&offset"
alterparam code3 = 1
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
op
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let untrimmed1 = 100 * (tail1 / (50 * i(viref)) - 1)
let untrimmed2 = 100 * (tail2 / (60 * i(viref)) - 1)
echo "FIGURE untrimmed1 $&untrimmed1"
echo "FIGURE untrimmed2 $&untrimmed2"
.endc
"""


def header(family, seed):
    models = Path(os.environ["PDK_ROOT"], MODELS)
    lines = []
    for name, section in SECTIONS.items():
        suffix = "_mismatch" if name in FAMILIES[family] else ""
        lines.append(f".lib {models}/corner{name}.lib {section}{suffix}")
    lines += [f".lib {models}/cornerDIO.lib dio_tt", f".include {models}/sg13g2_bondpad.lib",
              f".option seed={seed} reltol=5e-4 method=gear rshunt=1e12", ".temp 27",
              ".param vdd=2.5", ".param vddl=1.2"]
    return lines


def deck(family, seed):
    cells = [ROOT / "circuits" / f"{cell}.sp" for cell in ("lna_core", "mixer", "ifbuf", "bias", "comparator")]
    stdcell = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    body = [f"trim_mismatch {family} sample {seed}", *header(family, seed), f".include {stdcell}"]
    body += [f".include {path}" for path in cells]
    body += [f".include {ROOT / 'benches/fixture.sp'}", f".include {ROOT / 'benches/steady.sp'}",
             "rrf_p rfp_board 0 50", "rrf_n rfn_board 0 50",
             ".param code3=1 code2=0 code1=0 code0=0 hold=-50u"]
    body += [f"vtrim{bit} trim{bit}_in chipgnd {{code{bit}*vddl}}" for bit in (3, 2, 1, 0)]
    body += ["iforce 0 xdut.xcomparator.d2 pwl(0 {hold} 1n {hold} 3n 0)", "ishift 0 xdut.rep dc 0", CONTROL, ".end"]
    return "\n".join(body) + "\n"


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *[f"osdi {path}" for path in osdi], f"setcs sourcepath = ( $sourcepath '{ROOT}' )", "set no_auto_gnd"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def figures_of(log):
    # A sweep of ishift can stop where the comparator jumps. That voids the offset
    # of the sample, not its search or its operating points.
    sweeps_failed = len(re.findall(r"dc simulation\(s\) aborted", log))
    points_failed = len(re.findall(r"operating point could not be simulated", log))
    if re.search(r"tran simulation\(s\) aborted|TRAN:  Timestep too small", log) or points_failed > sweeps_failed:
        return None
    found = {name: float(value) for name, value in re.findall(r"^FIGURE (\w+) (\S+)$", log, re.M)}
    if sweeps_failed:
        found.pop("offset", None)
    if not {"code", "stage1", "stage2", "untrimmed1", "untrimmed2"} <= set(found):
        return None
    found["untrimmed"] = max(abs(found.pop("untrimmed1")), abs(found.pop("untrimmed2")))
    found["stage2_vs_1"] = 100 * ((1 + found["stage2"] / 100) / (1 + found["stage1"] / 100) - 1)
    return found


def run_one(job):
    family, seed, folder, simulate = job
    work = folder / f"{family}_{seed}"
    if simulate:
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(deck(family, seed))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=1800)
        (work / "run.log").write_text(done.stdout + done.stderr)
    log = work / "run.log"
    return family, seed, figures_of(log.read_text()) if log.is_file() else None


def mean_sigma(values):
    if not values:
        return "no value"
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
    return f"{mean:+.2f} / {sigma:.2f}"


def summary(rows):
    table = []
    for family in FAMILIES:
        runs = [figures for name, _, figures in rows if name == family]
        good = [figures for figures in runs if figures]
        if not runs:
            continue
        line = {"family": family, "runs": f"{len(good)}/{len(runs)}"}
        for name in ("untrimmed", "offset", "replica", "pin_to_master", "stage2_vs_1"):
            line[name] = mean_sigma([figures[name] for figures in good if name in figures])
        worst = [max(abs(figures["stage1"]), abs(figures["stage2"])) for figures in good]
        line["trimmed_worst"] = f"{max(worst):.2f}" if worst else "no value"
        table.append(line)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--families", default="all,hbt,res,mos,cap")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=None)
    parser.add_argument("--parse", action="store_true", help="read the logs of an earlier run in --out")
    args = parser.parse_args(argv)
    folder = Path(args.out or tempfile.mkdtemp(prefix="trim_mismatch_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    jobs = [(family, seed, folder, not args.parse)
            for family in args.families.split(",") for seed in range(1, args.samples + 1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(run_one, jobs))
    for family, seed, figures in rows:
        shown = " ".join(f"{name}={figures[name]:+.3f}" for name in FIGURES if name in figures) if figures else "no value"
        print(f"{family} sample {seed}: {shown}")
    print("family | runs | untrimmed | offset | replica | pin_to_master | stage2_vs_1 | trimmed_worst")
    for line in summary(rows):
        print(" | ".join(line.values()))
    return 0 if all(figures for _, _, figures in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
