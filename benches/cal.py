"""The cal bench: block runs for the model beside the calibration transient, then the model at the same corner."""

import sys

import blocks
import measure


def cal_bench(folder, header, netlist, vdd):
    decks = [blocks.write_deck("benches/cal.sp", folder, header, netlist),
             blocks.write_deck("benches/cal_steps.sp", folder / "steps", header, netlist),
             blocks.write_deck("benches/detector.sp", folder / "detector", header, netlist)]
    # The transient on one core and the two block runs after each other on a
    # second: five cal runs with three decks each slowed every simulation that
    # shared the machine, and the transient alone sets the run's length.
    blocks.run_decks(decks, parallel=2)
    return figures(folder, vdd)


def figures(folder, vdd):
    """Every figure, from the files the three decks left in folder."""
    inputs = measure.steps_figures(measure.read_waveforms(folder / "steps" / "steps.txt"), vdd)
    inputs["offset_pct"] = blocks.printed(folder / "detector" / "run.log", "offset_pct")
    cal = measure.cal_figures(measure.read_waveforms(folder / "cal.txt"), vdd)
    [result] = blocks.run_model(folder, [inputs], [cal["final_code"]])
    return {**cal, **inputs, **model_figures(result, cal)}


def model_figures(result, cal):
    """The model against the transistors: its own end, and its duty law at their final code."""
    if result.done_ns < 0:
        raise blocks.BenchError("the model never raised done")
    return {
        "model_code": result.code,
        "model_duty_pct": result.duty_pct,
        "model_pout_dbm": result.pout_dbm,
        "model_done_us": result.done_ns / 1e3,
        "model_gap_pct": abs(result.duty_pct - cal["duty_cross_pct"]),
        "model_code_err": abs(result.code - cal["final_code"]),
        "model_law_duty_pct": result.law_duty_pct,
        "model_law_err_pct": abs(result.law_duty_pct - cal["duty_cross_pct"]),
    }


if __name__ == "__main__":
    sys.exit(blocks.command_main("cal.py", cal_bench))
