"""Monte Carlo of the loop model, fed by the kit's mismatch sections through block runs with fixed seeds."""

import re
import sys
from pathlib import Path

import numpy as np

import blocks
import measure

DETECTOR_SEEDS = range(101, 111)
CHAIN_SEEDS = range(201, 211)
DRAWS = 1000
DRAW_SEED = 403
WINDOW_PCT = 2.0
MISMATCH_PARTS = ("MOSlv", "MOShv", "RES", "CAP")


def mismatch_header(header, seed):
    """The corner's header with the mismatch sections of its MOS, resistor and capacitor models, and its own seed."""
    text = Path(header).read_text()
    for part in MISMATCH_PARTS:
        text, count = re.subn(rf"(?m)^(\.lib \S+/corner{part}\.lib \w+?)(_mismatch)?$", r"\1_mismatch", text)
        if count != 1:
            raise blocks.BenchError(f"the header loads corner{part}.lib {count} times, not once")
    text, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if count != 1:
        raise blocks.BenchError("the header sets no seed to replace")
    return text


def sample_decks(folder, header, netlist):
    decks = [blocks.write_deck("benches/cal_steps.sp", folder / "nominal", header, netlist)]
    for template, seeds, name in (("benches/detector.sp", DETECTOR_SEEDS, "detector"), ("benches/chain.sp", CHAIN_SEEDS, "chain")):
        for seed in seeds:
            place = folder / f"{name}_{seed}"
            place.mkdir(parents=True, exist_ok=True)
            (place / "header.spice").write_text(mismatch_header(header, seed))
            decks.append(blocks.write_deck(template, place, place / "header.spice", netlist))
    return decks


def spread(values, what):
    values = np.array(values)
    if not np.std(values) > 1e-6:
        raise blocks.BenchError(f"the {len(values)} {what} samples are all alike, so no mismatch was simulated")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def figures(folder, vdd):
    nominal = measure.steps_figures(measure.read_waveforms(folder / "nominal" / "steps.txt"), vdd)
    offsets = [blocks.printed(folder / f"detector_{seed}" / "run.log", "offset_pct") for seed in DETECTOR_SEEDS]
    chains = [measure.chain_figures(measure.read_waveforms(folder / f"chain_{seed}" / "chain.txt"), vdd) for seed in CHAIN_SEEDS]
    offset_mean, offset_sigma = spread(offsets, "detector offset")
    duty_mean, duty_sigma = spread([chain["duty_cross_pct"] for chain in chains], "untrimmed duty")
    gap_mean, gap_sigma = spread([chain["duty_cross_pct"] - chain["duty_avg_pct"] for chain in chains], "average-versus-crossing gap")

    # MODEL DRAWS
    # Offset, untrimmed duty and gap are drawn from the samples' spreads; the
    # duty law and the output power stay those of the nominal chain.
    generator = np.random.default_rng(DRAW_SEED)
    sets = []
    for offset, duty, gap in zip(generator.normal(offset_mean, offset_sigma, DRAWS),
                                 generator.normal(duty_mean, duty_sigma, DRAWS),
                                 generator.normal(gap_mean, gap_sigma, DRAWS)):
        sets.append({**nominal, "offset_pct": float(offset), "duty_code0_pct": float(duty), "gap_pct": float(gap)})
    results = blocks.run_model(folder, sets)
    errors = np.array([abs(result.duty_pct - 50.0) for result in results])
    if any(result.done_ns < 0 for result in results):
        raise blocks.BenchError("a model draw never raised done")
    return {
        "yield_pct": 100.0 * np.mean(errors <= WINDOW_PCT),
        "draws": float(DRAWS),
        "worst_err_pct": float(errors.max()),
        "offset_mean_pct": offset_mean,
        "offset_sigma_pct": offset_sigma,
        "untrimmed_mean_pct": duty_mean,
        "untrimmed_sigma_pct": duty_sigma,
        "gap_mean_pct": gap_mean,
        "gap_sigma_pct": gap_sigma,
        "detector_samples": float(len(offsets)),
        "chain_samples": float(len(chains)),
    }


def model_mc_bench(folder, header, netlist, vdd):
    if "_mismatch" in Path(header).read_text():
        raise blocks.BenchError("the header already holds mismatch models; this bench draws its own samples")
    blocks.run_decks(sample_decks(folder, header, netlist))
    return figures(folder, vdd)


if __name__ == "__main__":
    sys.exit(blocks.command_main("model_mc.py", model_mc_bench))
