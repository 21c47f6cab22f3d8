#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BENCH = "optable"
# The four corners of the specification, then the three crossings of its
# ranges that the crossings configuration holds.
CORNERS = (
    ("signoff/carlimo.toml", "tt"),
    ("signoff/carlimo.toml", "slow"),
    ("signoff/carlimo.toml", "slow_cold"),
    ("signoff/carlimo.toml", "fast"),
    ("signoff/crossings.toml", "fast_high_rc"),
    ("signoff/crossings.toml", "slow_low_rc"),
    ("signoff/crossings.toml", "fast_hot_low"),
)
CORNER_NAMES = tuple(corner for _, corner in CORNERS)
RUN_TIMEOUT_S = 600

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*?)\s*$")
WORST_LINE = re.compile(r"^worst device: (\S+)\s*$")
RUN_FOLDER = re.compile(r"runs in (\S+?)\s*$")
TRANSIENT_OP = "Transient op started"

# TABLE LAYOUT
# Each row is (figure, quantity, unit, format). Formats: "v" three decimals,
# "i" integer, "f1" to "f3" fixed decimals, "g" two significant digits.
SUMMARY = [
    ("min_headroom_mv", "smallest V_DS - V_dsat", "mV", "i"),
    (None, "device with the smallest headroom", "", "worst"),
    ("supply_ma", "supply current", "mA", "f2"),
    ("op_drift_uv", "largest drift in 200 ns from the operating point", "uV", "g"),
]

BLOCKS = [
    ("Bias", [
        ("bias_vbn_v", "vbn", "V", "v"),
        ("bias_vbp_v", "vbp", "V", "v"),
        ("bias_mn1_id_ua", "MN1 current into the PMOS diode", "uA", "f1"),
        ("bias_mn1_headroom_mv", "MN1 headroom", "mV", "i"),
    ]),
    ("TIA, main and dummy", [
        ("tia_in_v", "IN", "V", "v"),
        ("tia_out_v", "main output (tia_out)", "V", "v"),
        ("dummy_in_v", "dummy input (dummy_in)", "V", "v"),
        ("dummy_out_v", "dummy output (dummy_out)", "V", "v"),
        ("tia_m1_id_ma", "main M1 current", "mA", "f3"),
        ("dummy_m1_id_ma", "dummy M1 current", "mA", "f3"),
        ("tia_mp_id_ua", "main MP current", "uA", "f1"),
        ("dummy_mp_id_ua", "dummy MP current", "uA", "f1"),
        ("tia_m1_headroom_mv", "main M1 headroom", "mV", "i"),
        ("dummy_m1_headroom_mv", "dummy M1 headroom", "mV", "i"),
        ("tia_mp_headroom_mv", "main MP headroom", "mV", "i"),
        ("dummy_mp_headroom_mv", "dummy MP headroom", "mV", "i"),
    ]),
    ("Single-to-differential buffer", [
        ("s2d_outp_v", "outp (s2d_p)", "V", "v"),
        ("s2d_outn_v", "outn (s2d_n)", "V", "v"),
        ("s2d_cm_v", "output common mode", "V", "v"),
        ("s2d_ma_id_ma", "MA current", "mA", "f3"),
        ("s2d_mb_id_ma", "MB current", "mA", "f3"),
        ("s2d_ma_headroom_mv", "MA headroom", "mV", "i"),
        ("s2d_mb_headroom_mv", "MB headroom", "mV", "i"),
    ]),
]
for cell in range(1, 5):
    BLOCKS.append((f"Limiter cell {cell}", [
        (f"lim{cell}_xa_v", "xa", "V", "v"),
        (f"lim{cell}_xb_v", "xb", "V", "v"),
        (f"lim{cell}_outp_v", "outp", "V", "v"),
        (f"lim{cell}_outn_v", "outn", "V", "v"),
        (f"lim{cell}_tail1_v", "tail1", "V", "v"),
        (f"lim{cell}_tail2_v", "tail2", "V", "v"),
        (f"lim{cell}_mt1_id_ma", "MT1 current", "mA", "f3"),
        (f"lim{cell}_mt2_id_ma", "MT2 current", "mA", "f3"),
        (f"lim{cell}_m1a_headroom_mv", "M1A headroom", "mV", "i"),
        (f"lim{cell}_m1b_headroom_mv", "M1B headroom", "mV", "i"),
        (f"lim{cell}_mt1_headroom_mv", "MT1 headroom", "mV", "i"),
        (f"lim{cell}_m2a_headroom_mv", "M2A headroom", "mV", "i"),
        (f"lim{cell}_m2b_headroom_mv", "M2B headroom", "mV", "i"),
        (f"lim{cell}_mt2_headroom_mv", "MT2 headroom", "mV", "i"),
    ]))
BLOCKS += [
    ("CML driver", [
        ("drv_pn_v", "predriver pn", "V", "v"),
        ("drv_pp_v", "predriver pp", "V", "v"),
        ("drv_tail1_v", "tail1", "V", "v"),
        ("drv_tail2_v", "tail2", "V", "v"),
        ("drv_outp_v", "OUTP", "V", "v"),
        ("drv_outn_v", "OUTN", "V", "v"),
        ("drv_cm_v", "output common mode", "V", "v"),
        ("drv_offset_mv", "OUTP - OUTN", "mV", "f2"),
        ("drv_mt1_id_ma", "MT1 current", "mA", "f3"),
        ("drv_mt2_id_ma", "MT2 current", "mA", "f3"),
        ("drv_m1_headroom_mv", "M1 headroom", "mV", "i"),
        ("drv_m2_headroom_mv", "M2 headroom", "mV", "i"),
        ("drv_mt1_headroom_mv", "MT1 headroom", "mV", "i"),
        ("drv_m3_headroom_mv", "M3 headroom", "mV", "i"),
        ("drv_m4_headroom_mv", "M4 headroom", "mV", "i"),
        ("drv_mt2_headroom_mv", "MT2 headroom", "mV", "i"),
    ]),
    ("DC-cancellation loop", [
        ("dc_fp_v", "filter node fp", "V", "v"),
        ("dc_fn_v", "filter node fn", "V", "v"),
        ("dc_tail_v", "pair tail", "V", "v"),
        ("dc_da_v", "pair drain da", "V", "v"),
        ("dc_db_v", "pair drain db", "V", "v"),
        ("dc_ctl_v", "ctl (C_I)", "V", "v"),
        ("dc_limit_v", "sink limit node (MLIM drain)", "V", "v"),
        ("dc_mt_id_ua", "pair tail current (MT)", "uA", "f2"),
        ("dc_ms_id_ua", "sink current (MS)", "uA", "f1"),
        ("dc_mped_id_ua", "pedestal current (MPED)", "uA", "f1"),
        ("dc_ma_headroom_mv", "MA headroom", "mV", "i"),
        ("dc_mb_headroom_mv", "MB headroom", "mV", "i"),
        ("dc_mt_headroom_mv", "MT headroom", "mV", "i"),
        ("dc_moa1_headroom_mv", "MOA1 headroom", "mV", "i"),
        ("dc_mob1_headroom_mv", "MOB1 headroom", "mV", "i"),
        ("dc_mnoc_headroom_mv", "MNOC headroom", "mV", "i"),
        ("dc_mno_headroom_mv", "MNO headroom", "mV", "i"),
        ("dc_ms_headroom_mv", "sink MS headroom", "mV", "i"),
        ("dc_mped_headroom_mv", "pedestal MPED headroom", "mV", "i"),
    ]),
    ("Injector and comparator, off", [
        ("inj_pgate_v", "injector pgate", "V", "v"),
        ("inj_pgate5_v", "injector pgate5", "V", "v"),
        ("inj_ngate_v", "injector ngate", "V", "v"),
        ("inj_ngate5_v", "injector ngate5", "V", "v"),
        ("inj_source_id_na", "injector sources MS200 and MS5", "nA", "g"),
        ("inj_sink_id_na", "injector sinks MK200 and MK5", "nA", "g"),
        ("cmp_tgate_v", "comparator tgate", "V", "v"),
        ("cmp_stage_v", "comparator stage", "V", "v"),
        ("cmp_first_v", "comparator first", "V", "v"),
        ("cmp_out_v", "CMP", "V", "v"),
        ("cmp_id_na", "comparator tail MT and MNA", "nA", "g"),
    ]),
]

EXPECTED = [figure for figure, _, _, _ in SUMMARY if figure]
EXPECTED += [figure for _, rows in BLOCKS for figure, _, _, _ in rows]

INTRODUCTION = """\
.. Generated by make optable from the optable bench on the extracted signal path and DC loop.

Operating points
================

These tables hold the dark operating point of the receiver core at the four
corners of the specification and at three crossings of its ranges (fast
transistors with high passives, slow transistors with low passives, and fast
and hot at 1.71 V). They come from one op analysis of the receiver with the
TIA pair, the buffer, the limiter, the DC loop and the driver extracted from
their layouts (capacitance only), and the bias, the injector, the comparator
and the routes between the blocks as schematics with their estimated wire
loads. The drawn blocks' devices are read from replicas that see their
extracted nodes' voltages, since extraction renumbers devices. The core is in mission
mode: the test controls are low, the photodiode carries no current, and the
outputs see 100 ohm differential and 0.1 pF per side. Voltages are to VSS.

Headroom is V_DS - V_dsat, with V_dsat from the BSIM4 model at the device's
own operating point. The smallest headroom is taken over every device that
must be saturated in mission mode:

- the bias mirror MN1, and M1 and MP of both TIAs
- both buffer devices
- the pairs and tails of the four limiter cells and of the driver
- the DC loop's pair and tail, its output copies (MOA1, MOB1, MNO and its
  cascode MNOC), the sink MS and the pedestal MPED

Diode-connected devices, the lower halves of the stacked DC-loop copies, the
sink's current limit MLIM (in triode below 0.8 mA), the switches and the off
test blocks are left out.

Before the op analysis, a 200 ns transient starts from the same operating
point. A run whose nodes drift by more than 1 mV is void, and so is one in
which ngspice fell back to a transient operating point, because such a point
need not be a DC solution.
"""


class OptableError(Exception):
    pass


def parse_log(text):
    """Figures and the worst device from the log of one optable run."""
    if TRANSIENT_OP in text:
        raise OptableError("op fell back to a transient operating point")

    figures = {}
    worst_device = None
    for line in text.splitlines():
        match = WORST_LINE.match(line)
        if match:
            if worst_device is not None:
                raise OptableError("worst device printed twice")
            worst_device = match.group(1)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise OptableError(f"figure {name} is not a number: {token!r}") from None
        if name in figures:
            raise OptableError(f"figure {name} printed twice")
        figures[name] = value

    missing = [name for name in EXPECTED if name not in figures]
    if missing:
        raise OptableError(f"{len(missing)} figures missing: {', '.join(missing)}")
    unknown = sorted(set(figures) - set(EXPECTED))
    if unknown:
        raise OptableError(f"figures with no row in the table: {', '.join(unknown)}")
    if worst_device is None or worst_device == "none":
        raise OptableError("no worst device in the log")
    return figures, worst_device


def run_corner(config, corner):
    """Runs the bench at one corner and returns the text of its log."""
    command = ["signoff", "sim", config, BENCH, "--corner", corner]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise OptableError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise OptableError(f"signoff sim took more than {RUN_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise OptableError(f"signoff sim exited with {result.returncode}:\n{output.strip()}")

    folder = None
    for line in output.splitlines():
        match = RUN_FOLDER.search(line)
        if match:
            folder = match.group(1)
    if folder is None:
        raise OptableError(f"signoff sim named no run folder:\n{output.strip()}")
    log = os.path.join(ROOT, folder, BENCH, corner, "run.log")
    if not os.path.isfile(log):
        raise OptableError(f"no log at {log}")
    with open(log, errors="replace") as handle:
        return handle.read()


def format_value(value, style):
    if style == "v":
        text = f"{value:.3f}"
    elif style == "i":
        text = f"{value:.0f}"
    elif style.startswith("f"):
        text = f"{value:.{int(style[1:])}f}"
    elif style == "g":
        text = f"{value:.2g}"
    else:
        raise ValueError(style)
    if re.fullmatch(r"-0(\.0*)?", text):
        text = text[1:]
    return text


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def table_rows(layout, results, corners):
    rows = []
    for figure, quantity, unit, style in layout:
        if style == "worst":
            cells = [f"``{results[corner][1].removeprefix('xdut.')}``" for corner in corners]
        else:
            cells = [format_value(results[corner][0][figure], style) for corner in corners]
        rows.append([quantity, unit] + cells)
    return rows


def render(results):
    """The operating-point document from the parsed runs, keyed by corner."""
    corners = CORNER_NAMES
    header = ["quantity", "unit"] + list(corners)
    sections = [INTRODUCTION]
    sections.append("Summary\n-------\n\n" + simple_table(header, table_rows(SUMMARY, results, corners)) + "\n")
    for title, layout in BLOCKS:
        underline = "-" * len(title)
        sections.append(f"{title}\n{underline}\n\n" + simple_table(header, table_rows(layout, results, corners)) + "\n")
    return "\n".join(sections)


def main():
    parser = argparse.ArgumentParser(description="Operating-point tables of the receiver core at the corners.")
    parser.add_argument("--config", help="one signoff configuration for every corner, in place of each corner's own")
    parser.add_argument("--output", default="doc/operating_points.rst")
    arguments = parser.parse_args()

    results = {}
    for config, corner in CORNERS:
        print(f"optable: {corner}", flush=True)
        try:
            results[corner] = parse_log(run_corner(arguments.config or config, corner))
        except OptableError as error:
            print(f"optable: {corner}: {error}", file=sys.stderr)
            return 1

    text = render(results)
    output = os.path.join(ROOT, arguments.output)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    partial = output + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, output)
    print(f"optable: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
