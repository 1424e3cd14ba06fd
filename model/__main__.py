# ---------------------------------------------------------------------------
# __main__.py   model command bench: block runs, model and transistor gain
# ---------------------------------------------------------------------------
"""Run the model's block benches and the transistor gain at one corner.

Usage: python3 -m model   (from the project root, under signoff)

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.
Every figure is printed only after every simulation has run and been read,
so a failed run ends the command non-zero with nothing printed.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, equations  # noqa: E402
from nipmeas import RawFileError  # noqa: E402

# Decks
STEP = "benches/step.sp"
TAYLOR = "benches/model/taylor.sp"
STATE = "benches/model/state.sp"

# Windows of the transistor run, one per code (see step.sp)
WINDOWS = {2: 0.55e-6, 1: 1.05e-6, 0: 1.55e-6}

# IM3 is quoted at the iip3 bench's lower tone level
IM3_TONE_DBM = -40.0

# The two-tone levels must lie in the cubic region
SLOPE_TOLERANCE = 0.5

# Settings of signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# Log lines that void a run
FAILURE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*analysis not run"
                     r"|.*too many iterations without convergence|.*singular matrix)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run the model under signoff")
    return value


def compose(deck, folder, header, netlist, top=False, state=None):
    """Write a runnable copy of a deck in its own run folder.

    The copy holds the deck's title, signoff's models and cells (and the
    top level where asked), then the rest of the deck. Each deck runs in a
    folder of its own, because the two switch states write the same files.
    """
    lines = (ROOT / deck).read_text().splitlines()

    # A full-circuit bench includes the blocks' schematics, which signoff's
    # netlist replaces, as signoff does for its own runs.
    body = [line for line in lines[1:] if not re.match(r"\.include\s+spice/", line.strip(), re.IGNORECASE)]
    if state is not None:
        matches = [index for index, line in enumerate(body) if re.fullmatch(r"\.param state=\d", line.strip())]
        if len(matches) != 1:
            raise SimulationError(f"{deck} has no single '.param state=' line")
        body[matches[0]] = f".param state={state}"
    includes = [f".include {header}", f".include {netlist}"]
    if top:
        includes.append(f".include {ROOT / 'spice/nipreuse.sp'}")

    name = pathlib.Path(deck).stem + ("" if state is None else str(state))
    run = folder / name
    run.mkdir(exist_ok=True)
    for raw in run.glob("*.raw"):
        raw.unlink()
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    path = run / f"{name}.sp"
    path.write_text("\n".join([lines[0], *includes, *body]) + "\n")
    return path


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, deck


def finish(process, log, deck):
    status = process.wait()
    log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if FAILURE.match(line)]
    if status != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {status}"
        raise SimulationError(f"{deck.name}: {reason} (log {deck.with_suffix('.log')})")


def simulate(folder, header, netlist):
    """Run the transistor transient beside the block benches, two at a time."""
    transistor_deck = compose(STEP, folder, header, netlist, top=True)
    sequence = [compose(TAYLOR, folder, header, netlist, state=1),
                compose(STATE, folder, header, netlist, state=1),
                compose(STATE, folder, header, netlist, state=0)]
    transistor = start(transistor_deck)
    try:
        for deck in sequence:
            finish(*start(deck))
    finally:
        finish(*transistor)
    return {deck.stem: deck.parent for deck in (transistor_deck, *sequence)}


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def evaluate(runs, vdd):
    """Return the figures, in print order, as (name, value) pairs."""
    transconductor = blocks.taylor(runs["taylor1"] / "taylor_short.raw", "i(vshortp)", "i(vshortn)", -1)
    lower, upper = blocks.two_tone(runs["taylor1"] / "taylor_twotone.raw", "i(vquadp)", "i(vquadn)", 1, 2)
    states = [blocks.state(runs[f"state{index}"], "state") for index in (1, 0)]
    transistor, drifts = blocks.transistor_gains(runs["step"] / "step.raw", WINDOWS, vdd)

    # Gain at each code, switch states averaged
    figures = []
    a1 = sum(abs(item.short_circuit) for item in states) / 2
    eta = sum(abs(item.eta) for item in states) / 2
    loads = {code: sum(abs(item.loads[code]) for item in states) / 2 for code in blocks.CODES}
    figures += [("gm_a1_ms", a1 * 1e3),
                ("gm_a2_ms_per_v", transconductor.a2.real * 1e3),
                ("gm_a3_ms_per_v2", transconductor.a3.real * 1e3),
                ("quad_share_eta", eta)]
    gains = {}
    for code in blocks.CODES:
        gains[code] = equations.db(equations.conversion_gain(a1, eta, loads[code]))
        figures += [(f"load_code{code}_ohm", loads[code]),
                    (f"model_gain_code{code}_db", gains[code]),
                    (f"transistor_gain_code{code}_db", transistor[code]),
                    (f"transistor_cm_drift_code{code}_mv", drifts[code] * 1e3)]
    figures += [("gain_error_db", abs(gains[code] - transistor[code])) for code in blocks.CODES]

    # Intermodulation, from the current that enters the quad
    slope = equations.im3_slope(lower.tone_dbm, lower.im3, upper.tone_dbm, upper.im3)
    if abs(slope - 3.0) > SLOPE_TOLERANCE:
        raise ValueError(f"IM3 slope of {slope:.3g} between {lower.tone_dbm:.3g} and {upper.tone_dbm:.3g} dBm "
                         "is not cubic")
    figures += [("transconductor_iip3_dbm", equations.iip3_dbm(transconductor.a1, transconductor.a3)),
                ("quad_b1_ms", abs(lower.b1) * 1e3),
                ("quad_b3_magnitude_ms_per_v2", abs(lower.b3) * 1e3),
                ("quad_b3_upper_level_ms_per_v2", abs(upper.b3) * 1e3),
                ("im3_slope", slope),
                ("iip3_upper_level_dbm", equations.iip3_dbm(upper.b1, upper.b3)),
                ("model_im3_dbc", equations.im3_dbc(lower.b1, lower.b3, IM3_TONE_DBM)),
                ("iip3_dbm", equations.iip3_dbm(lower.b1, lower.b3))]

    # DSB noise figure at the top code, switch states averaged
    factors = []
    for item in states:
        gain = equations.conversion_gain(abs(item.short_circuit), abs(item.eta), abs(item.loads[2]))
        gain_source = gain * abs(item.pin_ratio)
        sidebands = [item.rf_noise[frequency] / abs(item.rf_transfer[frequency]) ** 2
                     for frequency in (blocks.F_IMAGE, blocks.F_RF)]
        factors.append(equations.noise_factor_dsb(gain_source, sidebands, item.if_noise))
    figures += [("nf_dsb_state1_db", equations.noise_figure_db(factors[0])),
                ("nf_dsb_state0_db", equations.noise_figure_db(factors[1])),
                ("nf_dsb_db", equations.noise_figure_db(sum(factors) / 2))]
    return figures


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    runs = simulate(folder, header, netlist)
    figures = evaluate(runs, vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("model_cpu_s", cpu.ru_utime + cpu.ru_stime))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError, ValueError, OSError, ArithmeticError) as error:
        sys.exit(f"model: {error}")
