"""The cal bench: block runs for the model beside the calibration transient, then the model at the same corner."""

import sys

import blocks
import measure


def cal_bench(folder, header, netlist, vdd):
    decks = [blocks.write_deck("benches/cal.sp", folder, header, netlist),
             blocks.write_deck("benches/cal_steps.sp", folder / "steps", header, netlist),
             blocks.write_deck("benches/detector.sp", folder / "detector", header, netlist)]
    blocks.run_decks(decks)
    return figures(folder, vdd)


def figures(folder, vdd):
    """Every figure, from the files the three decks left in folder."""
    inputs = measure.steps_figures(measure.read_waveforms(folder / "steps" / "steps.txt"), vdd)
    inputs["offset_pct"] = blocks.printed(folder / "detector" / "run.log", "offset_pct")
    [(code, duty, pout, done_ns)] = blocks.run_model(folder, [inputs])
    if done_ns < 0:
        raise blocks.BenchError("the model never raised done")
    cal = measure.cal_figures(measure.read_waveforms(folder / "cal.txt"), vdd)
    model = {"model_code": code, "model_duty_pct": duty, "model_pout_dbm": pout, "model_done_us": done_ns / 1e3,
             "model_gap_pct": abs(duty - cal["duty_cross_pct"])}
    return {**cal, **inputs, **model}


if __name__ == "__main__":
    sys.exit(blocks.command_main("cal.py", cal_bench))
