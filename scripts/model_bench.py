#!/usr/bin/env python3
"""Model bench: block runs for the model's parameters, then the wake of the model and of
the transistors at the same corner, with the same deck (benches/model_wake.sp).

Runs in SIGNOFF_DIR as a signoff command bench and prints its figures; any failed run
exits non-zero.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_params  # noqa: E402

ROOT = model_params.ROOT
WAKE = ROOT / "benches" / "model_wake.sp"
OSDI = ROOT / "build" / "model" / "akagate.osdi"
EN_RISE = 1e-6


def dut(include, card=None):
    """dut.inc for benches/model_wake.sp: the corner, the cells and akagate_dut."""
    lines = [include.rstrip()]
    if card is None:
        lines += [f".include {ROOT / 'spice' / 'akagate.sp'}",
                  ".subckt akagate_dut VDD VSS INP INN REF OUT EN RST",
                  "xtop VDD VSS INP INN REF OUT EN RST akagate"]
    else:
        lines += [f".include {ROOT / 'spice' / 'akagate_model.sp'}", f".include {card}",
                  ".subckt akagate_dut VDD VSS INP INN REF OUT EN RST",
                  "xtop VDD VSS INP INN REF OUT EN RST akagate_model_top"]
    lines.append(".ends akagate_dut")
    return "\n".join(lines) + "\n"


def wake(folder):
    """Wake-up time from EN rising and the settled gain, as the wake bench defines them."""
    times = {}
    finals = {}
    for sign in ("plus", "minus"):
        record = measure.read_wrdata(folder / f"wake_{sign}.dat", ["time", "vo", "vi"])
        time, out = record["time"], record["vo"]
        # a wake still outside its band at the end of the record is given the whole
        # record, as the wake bench gives it
        times[sign], final, _ = measure.wake_up(time, out, EN_RISE, time[-1], (11e-6, 13e-6))
        finals[sign] = (final, measure.mean_between(time, record["vi"], 11e-6, 13e-6))
    gain = (finals["plus"][0] - finals["minus"][0]) / (finals["plus"][1] - finals["minus"][1])
    return measure.worst(times, "max")[1], gain


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not OSDI.is_file():
        sys.exit(f"model_bench: {OSDI} is not built (make model)")
    try:
        header, netlist, _ = model_params.corner()
        include = f".include {header}\n.include {netlist}\n"
        card = model_params.model_card(folder / "params")

        model_params.ngspice(WAKE, folder / "model_wake", dut(include, card), OSDI, "dut.inc")
        model_time, model_gain = wake(folder / "model_wake")
        model_params.ngspice(WAKE, folder / "transistor_wake", dut(include), name="dut.inc")
        transistor_time, transistor_gain = wake(folder / "transistor_wake")
        figures = {
            "wake_error_pct": abs(measure.error_pct(model_time, transistor_time)),
            "t_wake_model_us": 1e6 * model_time,
            "t_wake_transistor_us": 1e6 * transistor_time,
            "gain_model_db": measure.decibels(model_gain),
            "gain_transistor_db": measure.decibels(transistor_gain),
        }
    except (model_params.RunError, ValueError) as error:
        sys.exit(f"model_bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
