import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ondrip import pairs, topology
from ondrip.extract import _list_table, _paragraph

RUN = Path("build/signoff/ondrip")
CELL = "sabl_and2_1"
LIMITS_FILE = Path("signoff/ondrip.limits.toml")
MISMATCH_ROW = "sabl_and2_1_ned_mc"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CYCLE = re.compile(r"^# (direct|swapped|reference) cycle +(\d+) (.*?) (start-up|measured|repeat) +"
                   r"VPWR +(\S+) fJ, every source +(\S+) fJ$")
POLARITIES = ("direct", "swapped")

# Figures of the bench in the order of the tables, with their units
FIGURES = (
    ("ned_pct", "NED, the worse of the two below", "%"),
    ("ned_supply_pct", "NED of VPWR", "%"),
    ("ned_all_pct", "NED of VPWR, CLK and the input rails", "%"),
    ("ned_supply_direct_pct", "NED of VPWR, true inputs on the driver's X", "%"),
    ("ned_supply_swapped_pct", "NED of VPWR, true inputs on the driver's X_N", "%"),
    ("nsd_pct", "NSD, the worse of the two", "%"),
    ("energy_fj", "mean energy per cycle from VPWR", "fJ"),
    ("energy_all_fj", "mean energy per cycle from every source", "fJ"),
    ("residual_pct", "highest inner node at the end of evaluation, of VDD", "%"),
    ("repeat_pct", "repeated pair against its first cycle", "%"),
    ("a_pair_ff", "charge of A less A_N, over VDD", "fF"),
    ("b_pair_ff", "charge of B less B_N, over VDD", "fF"),
    ("rail_dc_pct", "C(X) less C(X_N), of the larger", "%"),
)
LIMITS = {"ned_pct": "at most 1 at tt", "residual_pct": "at most 10", "repeat_pct": "at most 0.05",
          "a_pair_ff": "-0.1 to 0.1", "b_pair_ff": "-0.1 to 0.1"}
STUDIES = (
    ("balance_fall0_sabl_and2_1", "inputs fall with CLK"),
    ("balance_sabl_and2_1", "inputs fall one upstream precharge delay after CLK (the stated timing)"),
    ("balance_fall2_sabl_and2_1", "inputs fall two upstream precharge delays after CLK"),
    ("balance_heavy_sabl_and2_1", "23 fF on each output rail, stated timing"),
)


class ReportError(RuntimeError):
    pass


# READING

def read_log(path, wanted="ned_pct"):
    """Figures and cycle lines that one run of the balance command printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    figures, cycles = {}, []
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise ReportError(f"{path}: {line.strip()} is not a number") from None
            if not math.isfinite(value) or found.group(1) in figures:
                raise ReportError(f"{path}: {line.strip()} is not finite or is printed twice")
            figures[found.group(1)] = value
            continue
        found = CYCLE.match(line.strip())
        if found:
            cycles.append((found.group(1), int(found.group(2)), found.group(3), found.group(4),
                           float(found.group(5)), float(found.group(6))))
    if wanted not in figures:
        raise ReportError(f"{path} holds no {wanted}")
    return figures, cycles


def run_folder(run, bench, where):
    return Path(run) / "spec" / bench / where


def row_samples(path=LIMITS_FILE, row=MISMATCH_ROW):
    """Sample count of a [[spec]] row of the limits file."""
    try:
        with open(path, "rb") as handle:
            rows = [entry for entry in tomllib.load(handle).get("spec", []) if entry.get("name") == row]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if len(rows) != 1 or not isinstance(rows[0].get("samples"), int):
        raise ReportError(f"{path} has no row {row} with a count of samples")
    return rows[0]["samples"]


def samples(run, bench="balance_sabl_and2_1", corner="tt", count=None):
    """Logs of the mismatch samples of one corner, seeds 1 to count, or every sample without a count."""
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise ReportError(f"no mismatch samples of {bench} at {corner} under {run}")
    if count is not None:
        folders = folders[:count]
        if [int(folder.name.rsplit("_", 1)[1]) for folder in folders] != list(range(1, count + 1)):
            raise ReportError(f"the run lacks some of the samples 1 to {count} of {bench} at {corner}")
    return [read_log(folder / "command.log") for folder in folders]


def cycle_spread(sample_cycles, sigmas=3.0):
    """Largest |mean| + k sigma over samples of the difference between two measured cycles, of the mean energy."""
    worst = 0.0
    for polarity in POLARITIES:
        table = np.array([[supply for name, _, _, role, supply, _ in cycles if name == polarity and role == "measured"]
                          for cycles in sample_cycles])
        if table.ndim != 2 or table.shape[1] < 2 or len(table) < 2:
            raise ReportError(f"the {polarity} cycles of the mismatch samples do not form a table")
        differences = table[:, :, None] - table[:, None, :]
        mean, sigma = differences.mean(axis=0), differences.std(axis=0, ddof=1)
        worst = max(worst, float(np.max(np.abs(mean) + sigmas * sigma)) / float(table.mean()))
    return 100 * worst


def statistics(values):
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean + 3 * sigma, min(values), max(values)


# WRITING

def number(value, unit):
    return f"{value:.3f}" if unit != "%" or abs(value) >= 0.001 else f"{value:.1e}"


def input_pair_rows(run, cell, tt, ss):
    """Extracted wiring of each input pair beside the charge difference of the balance bench."""
    wiring, _ = read_log(run_folder(run, f"pairs_{cell.name}", "tt") / "command.log",
                         pairs.names(*cell.inputs[0], cell.clock)["difference_ff"])
    rows = []
    for true_rail, false_rail in cell.inputs:
        named = pairs.names(true_rail, false_rail, cell.clock)
        charge = f"{true_rail.lower()}_pair_ff"
        missing = [name for name in named.values() if name not in wiring]
        missing += [f"{charge} at {corner}" for corner, figures in (("tt", tt), ("ss", ss)) if charge not in figures]
        if missing:
            raise ReportError(f"the logs of {run} hold no {', '.join(missing)}")
        rows.append([f"{true_rail}/{false_rail}"]
                    + [number(wiring[named[field]], "fF") for field in ("true_ff", "false_ff", "between_ff", "difference_ff")]
                    + [number(tt[charge], "fF"), number(ss[charge], "fF")])
    return rows


def report_text(run, command, commit, count=None):
    """The report; count is the number of mismatch samples of the NED row, by default the locked row's."""
    tt, cycles = read_log(run_folder(run, "balance_sabl_and2_1", "tt") / "command.log")
    ss, _ = read_log(run_folder(run, "balance_sabl_and2_1", "ss") / "command.log")
    mismatch_logs = samples(run, count=count or row_samples())
    mismatch = [figures for figures, _ in mismatch_logs]
    evaluated = {corner: [figures for figures, _ in samples(run, corner=corner)] for corner in ("tt", "ss")}
    for corner, logs in evaluated.items():
        if not all("wrong_cycles" in figures for figures in logs):
            raise ReportError(f"a mismatch sample at {corner} printed no wrong_cycles")
    accuracy = {corner: read_log(run_folder(run, "balance_accuracy_sabl_and2_1", corner) / "command.log",
                                 "accuracy_pct")[0]["accuracy_pct"] for corner in ("tt", "ss")}
    try:
        version = json.loads((Path(run) / "report.json").read_text())["version"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read the signoff version from {run}/report.json: {error}") from error

    lines = ["Balance of sabl_and2_1", "======================", ""]
    lines += _paragraph(
        f"This file is generated by ``{' '.join(command)}`` from the logs of ``signoff run signoff/ondrip.toml`` "
        f"(signoff {version}) on commit {commit}, so the figures are that run's and changes go into the bench.")
    lines += _paragraph(
        "The balance bench (``python -m ondrip.balance``) runs on the netlist that ``signoff extract`` writes. "
        "sabl_and2_1 is driven by a de Bruijn sequence of its four legal vectors after a start-up cycle that "
        "holds the last vector, so the 16 measured cycles hold every ordered pair of vectors once. One more "
        "cycle repeats the first pair. The energy of a cycle is the VPWR (and VPB) supply current integrated "
        "from one rising CLK edge to the next, with 1.3 fF on each output rail. The all-source figure adds VDD "
        "times the charge that the CLK source and each rising input source deliver from the start of their "
        "rise to the start of their fall. The inputs rise and fall one CLK-to-output delay of an "
        "upstream sabl_and2_1 after the CLK edges, read from the Liberty of the corner at the same load. "
        "Each figure limited by a row is the worse of two runs, with the true inputs on the driver's X and "
        "on its X_N.")

    lines += ["Figures", "-------", ""]
    rows = []
    for name, about, unit in FIGURES:
        rows.append([about, unit, number(tt[name], unit), number(ss[name], unit), LIMITS.get(name, "reported")])
    rows.append(["largest difference of a cycle from a run at a 1 ps step and reltol 1e-5", "%",
                 number(accuracy["tt"], "%"), number(accuracy["ss"], "%"), "at most 0.05"])
    lines += _list_table(["figure", "unit", "tt", "ss", "limit"], rows)

    cell = topology.load(CELL)
    lines += ["Input pairs", "-----------", ""]
    lines += _paragraph(
        "A driver pays VDD times the charge that its rail draws, so the charge difference of each input pair "
        "(true rail less false rail per rise, over VDD) is set beside the extracted wiring of the same pair, "
        "which the pairs bench (``python -m ondrip.pairs``) reads from the netlist of the same run at tt. "
        "The charge also holds the gates of the pull-down network, whose share moves with the nodes behind "
        "them in each cycle, so the two differences need not agree. The wiring difference is the part that the "
        "layout alone sets.")
    lines += _list_table(["pair", "C true (fF)", "C false (fF)", "between (fF)", "wiring difference (fF)",
                          "charge difference at tt (fF)", "charge difference at ss (fF)"],
                         input_pair_rows(run, cell, tt, ss))

    lines += ["Mismatch", "--------", ""]
    lines += _paragraph(
        f"{len(mismatch)} samples at tt with the kit's mismatch models (MC_MM_SWITCH=1), seeds 1 to "
        f"{len(mismatch)}. The locked row takes the mean plus three standard deviations of NED.")
    rows = []
    for name, about, unit in FIGURES:
        if name in ("rail_dc_pct", "repeat_pct"):
            continue
        mean, sigma, three, least, greatest = statistics([sample[name] for sample in mismatch])
        rows.append([about, unit] + [number(value, unit) for value in (mean, sigma, three, least, greatest)])
    lines += _list_table(["figure", "unit", "mean", "sigma", "mean + 3 sigma", "least", "greatest"], rows)
    lines += _paragraph(
        "NED is the spread of the cycle energies over their largest, so it is skewed, and its mean plus three "
        f"sigma over {len(mismatch)} samples depends on the seeds. The difference between two cycles is closer to "
        "normal. Taken over every pair of measured cycles of one polarity, the largest |mean| + 3 sigma of that "
        f"difference is {cycle_spread([cycles for _, cycles in mismatch_logs]):.3f}% of the mean VPWR energy.")
    wrong = {corner: sum(figures["wrong_cycles"] for figures in logs) for corner, logs in evaluated.items()}
    lines += _paragraph(
        f"The run holds {len(evaluated['tt'])} samples at tt and {len(evaluated['ss'])} at ss for the row on "
        f"evaluation, and {wrong['tt']:g} and {wrong['ss']:g} of their cycles evaluate wrong.")

    lines += ["Energy per cycle at tt", "----------------------", ""]
    lines += _paragraph("In the direct run the true inputs are driven with the timing of the driver's X and the "
                        "false inputs with that of its X_N, and in the swapped run the other way round.")
    by_polarity = {polarity: [cycle for cycle in cycles if cycle[0] == polarity] for polarity in POLARITIES}
    if len(by_polarity["direct"]) != len(by_polarity["swapped"]) or not by_polarity["direct"]:
        raise ReportError("the tt log does not hold the same cycles for both polarities")
    rows = []
    previous = None
    for direct, swapped in zip(by_polarity["direct"], by_polarity["swapped"]):
        _, index, vector, role, supply, every = direct
        rows.append([str(index), previous or "", vector, role, f"{supply:.3f}", f"{every:.3f}",
                     f"{swapped[4]:.3f}", f"{swapped[5]:.3f}"])
        previous = vector
    lines += _list_table(["cycle", "previous vector", "vector", "cycle kind", "direct VPWR (fJ)",
                          "direct, every source (fJ)", "swapped VPWR (fJ)", "swapped, every source (fJ)"], rows)

    lines += ["Input timing and load at tt", "---------------------------", ""]
    rows = []
    for bench, about in STUDIES:
        figures, _ = read_log(run_folder(run, bench, "tt") / "command.log")
        rows.append([about, number(figures["ned_supply_pct"], "%"), number(figures["ned_all_pct"], "%"),
                     number(figures["energy_fj"], "fJ"), number(figures["a_pair_ff"], "fF"),
                     number(figures["b_pair_ff"], "fF")])
    lines += _list_table(["case", "NED of VPWR (%)", "NED of every source (%)", "VPWR energy (fJ)",
                          "A less A_N (fF)", "B less B_N (fF)"], rows)

    late, _ = read_log(run_folder(run, "balance_late_sabl_and2_1", "ss") / "command.log")
    lines += ["Late inputs at ss", "-----------------", ""]
    lines += _paragraph(
        "The last cell of a long chain sees its inputs late in the evaluation. With every input rising 0.6 ns "
        f"before CLK falls at ss, NED reads {late['ned_pct']:.3f}% and the highest inner node "
        f"{late['residual_pct']:.3f}% of VDD when CLK falls, against {ss['ned_pct']:.3f}% and "
        f"{number(ss['residual_pct'], '%')}% at the stated timing.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.balance_report")
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=Path("doc/balance.rst"))
    arguments = parser.parse_args(argv)
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        print(f"balance report: cannot name the commit: {error}", file=sys.stderr)
        return 1
    command = ["python", "-m", "ondrip.balance_report"] + (argv if argv is not None else sys.argv[1:])
    try:
        text = report_text(arguments.run, command, commit)
    except (ReportError, topology.TopologyError) as error:
        print(f"balance report: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"balance report: {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
