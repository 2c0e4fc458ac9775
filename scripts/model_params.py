#!/usr/bin/env python3
"""Parameters of the Verilog-A model (model/akagate.va) from block runs at one corner.

usage: model_params.py FOLDER

The corner and the cells come from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, as
signoff sets them for a command bench. Each deck of benches/model runs in a folder of its
own under FOLDER, and FOLDER/akagate_model.inc receives the model card akagate_fit.
Any failed run or unreadable record stops the script with a non-zero exit.
"""
import functools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(Error|error:)|simulation\(s\) aborted|no simulations run", re.M)

# plate switch resistance; the plates move by millivolts in a nominal wake, so it is set,
# not fitted
R_PLATE = 300.0


class RunError(Exception):
    pass


def corner():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise RunError(f"no corner from signoff: {error}") from None
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise RunError(f"missing {path}")
    return header, netlist, vdd


@functools.cache
def kit_spiceinit():
    """The kit's .spiceinit with the sign-off configuration's own init lines."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    with open(ROOT / "signoff" / "akagate.toml", "rb") as handle:
        for line in tomllib.load(handle).get("spice", {}).get("init", []):
            text += f"\n{line}\n"
    return text


def spiceinit(folder, osdi=None):
    """The .spiceinit beside a deck, with the model's library when it is used."""
    text = kit_spiceinit()
    if osdi is not None:
        text += f"\nosdi '{osdi}'\n"
    (folder / ".spiceinit").write_text(text)


def ngspice(deck, folder, include, osdi=None, name="blocks.inc"):
    """Run one deck in its folder with include written as the file that it includes
    (name); return what it echoed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(include)
    spiceinit(folder, osdi)
    # run.sp beside run.log, where CI reads the CPU time of every ngspice run
    if deck != folder / "run.sp":
        shutil.copy(deck, folder / "run.sp")
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log = folder / "run.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if code != 0 or FAILED.search(text):
        raise RunError(f"{deck.name} failed at this corner, see {log}")
    return {name: float(value) for name, value in FIGURE.findall(text)}


def figure(values, name, deck):
    if name not in values:
        raise RunError(f"{deck} printed no {name}")
    return values[name]


def expanded(path, depth=0):
    """A netlist with its .include lines replaced by the files they name."""
    if depth > 4:
        raise RunError(f"{path}: includes nested too deep")
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if match:
            lines.append(expanded(pathlib.Path(path).parent / match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def capacitors(netlist, folder, include):
    """Cs, Ca, Cc, Cb and the Miller capacitors, summed over their units by net pair."""
    text = expanded(netlist)
    buffer = measure.capacitor_groups(text, "akagate_fgbuf")
    stage = measure.capacitor_groups(text, "akagate_diffamp")
    wanted = {
        "cs": [buffer, ("fgp", "xs")],
        "ca": [buffer, ("fgn", "xa")],
        "cc": [buffer, ("fgn", "xc")],
        "cbp": [buffer, ("fgp", "ref")],
        "cbn": [buffer, ("fgn", "ref")],
        "cm_buf": [buffer, ("mil", "x")],
        "cm_diff": [stage, ("out", "stage1")],
    }
    sizes = set()
    for name, (groups, pair) in wanted.items():
        if pair not in groups:
            raise RunError(f"no cap_cmim between {pair[0]} and {pair[1]} for {name}")
        sizes.update(groups[pair])

    # one unit of each size at the corner, from its current at 100 kHz
    lines = ["cap_cmim units of the capacitor array at the corner", ".include blocks.inc",
             "vdrive drive 0 dc 0 ac 1"]
    order = sorted(sizes)
    for index, (width, length) in enumerate(order):
        lines.append(f"vsense{index} drive top{index} 0")
        lines.append(f"xunit{index} top{index} 0 cap_cmim w={width:.6g} l={length:.6g} m=1")
    lines += [".control", "set num_threads=1", "ac lin 1 100k 100k"]
    for index in range(len(order)):
        lines.append(f"let c{index} = imag(i(vsense{index}))/(2*pi*100k)")
        lines.append(f'echo "c{index} = $&c{index}"')
    lines += ["rusage totalcputime", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = ngspice(deck, folder, include)
    unit = {size: abs(figure(values, f"c{index}", "units.sp")) for index, size in enumerate(order)}

    result = {}
    for name, (groups, pair) in wanted.items():
        result[name] = sum(unit[size] for size in groups[pair])
    result["cb"] = 0.5 * (result.pop("cbp") + result.pop("cbn"))
    return result


def bias(folder, include, vdd):
    ngspice(DECKS / "bias.sp", folder, include)
    record = measure.read_wrdata(folder / "bias.dat", ["time", "mirror", "v(rdy)", "v(vfg)",
                                                       "v(ref)", "supply"])
    time = record["time"]
    final = measure.mean_between(time, record["mirror"], 7e-6, 8e-6)
    start = measure.crossing(time, record["mirror"], 0.9 * final, "rise", after=1e-6) - 1e-6
    ready = measure.crossing(time, record["v(rdy)"], 0.5 * vdd, "rise", after=1.5e-6) - 1.5e-6
    # vfg as the gates see it, boosted and settled before the release
    vfg = measure.mean_between(time, record["v(vfg)"], 4.5e-6, 5e-6)
    ref = measure.mean_between(time, record["v(ref)"], 4.5e-6, 5e-6)
    return {
        "t_start": start,
        "t_ready": ready,
        "vfg_ratio": vfg / ref,
        "i_bias_active": measure.mean_between(time, record["supply"], 7e-6, 8e-6),
        "i_bias_down": measure.mean_between(time, record["supply"], 0.5e-6, 0.9e-6),
    }


def network(folder, include):
    values = ngspice(DECKS / "rnet.sp", folder, include)
    current = {name: figure(values, name, "rnet.sp")
               for name in ("i_o1", "i_o2", "i_p", "i_n", "i_out", "i_ref")}
    # node voltages of benches/model/rnet.sp
    o1, o2, p, n, out, ref = 0.70, 0.50, 0.30, 0.28, 0.90, 0.60
    r3p = (o1 - p) / -current["i_o1"]
    r3n = (o2 - n) / -current["i_o2"]
    r4p = (ref - p) / -current["i_ref"]
    r4n = (out - n) / -current["i_out"]
    # what reaches p and n and leaves through R5 into the shared return
    i5p = (o1 - p) / r3p + (ref - p) / r4p - current["i_p"]
    i5n = (o2 - n) / r3n + (out - n) / r4n - current["i_n"]
    if i5p <= i5n or i5p + i5n <= 0:
        raise RunError("rnet.sp: the return currents give no R5")
    r5 = (p - n) / (i5p - i5n)
    ret = p - i5p * r5
    return {"r3": 0.5 * (r3p + r3n), "r4": 0.5 * (r4p + r4n), "r5": r5,
            "r_ret": ret / (i5p + i5n)}


def buffer(folder, include, caps):
    ca, cc, cb = caps["ca"], caps["cc"], caps["cb"]
    values = ngspice(DECKS / "fgbuf_ac.sp", folder / "ac", include)
    gate = measure.read_wrdata(folder / "ac" / "fgbuf_gate.dat", ["frequency", "c_re", "c_im"])
    index = int(np.argmin(abs(gate["frequency"] - 1e4)))
    frequency = gate["frequency"][index]
    # antiphase drive of 0.5 V on each gate through its reset switch to vfg
    node = -gate["c_im"][index] / (2 * math.pi * frequency * 0.5)
    cg = node - caps["cs"] - cb
    if cg <= 0:
        raise RunError(f"fgbuf_ac.sp: gate capacitance {cg:.3g} F")
    r_gate = 0.5 / abs(gate["c_re"][index])
    open_loop = measure.read_wrdata(folder / "ac" / "fgbuf_open.dat",
                                    ["frequency", "h_re", "h_im"])
    a0 = abs(open_loop["h_re"][0] + 1j * open_loop["h_im"][0])

    # unity-gain frequency and second pole from the loop closed through Ca and Cc
    ngspice(DECKS / "fgbuf_loop.sp", folder / "loop", include)
    loop = measure.read_wrdata(folder / "loop" / "fgbuf_loop.dat", ["frequency", "g_re", "g_im"])
    beta = (ca + cc) / (ca + cc + cb + cg)
    fit = measure.closed_loop_fit(loop["frequency"], loop["g_re"] + 1j * loop["g_im"], beta)
    return {
        "cg": cg, "r_gate": r_gate, "a0_buf": a0, "ugf_buf": fit["ugf_hz"],
        "p2_buf": fit["p2_hz"],
        "i_buf_active": figure(values, "i_active", "fgbuf_ac.sp"),
        "i_buf_down": figure(values, "i_down", "fgbuf_ac.sp"),
    }


def slew_both_ways(time, out, start, turn, sign, deck):
    """Mean slew rate of a step at start in the direction of sign and the step back at
    turn, each measured up to the next."""
    first = (time >= start) & (time < turn)
    second = time >= turn
    there = measure.slew_rate(time[first], out[first])
    back = measure.slew_rate(time[second], out[second])
    if sign * there <= 0 or sign * back >= 0:
        raise RunError(f"{deck}: the output did not follow the steps")
    return 0.5 * (abs(there) + abs(back))


def buffer_steps(folder, include, vdd):
    ngspice(DECKS / "fgbuf_tran.sp", folder, include)
    record = measure.read_wrdata(folder / "fgbuf_tran.dat", ["time", "v(out)", "v(gr)"])
    time, out = record["time"], record["v(out)"]
    release = measure.crossing(time, record["v(gr)"], 0.5 * vdd, "fall", after=1.5e-6)
    balance = float(np.interp(release - 20e-9, time, out))
    # benches/model/fgbuf_tran.sp steps the plus input down at 8 us and up at 11 us
    slew = slew_both_ways(time, out, 8e-6, 11e-6, -1, "fgbuf_tran.sp")
    return {"v_bal": balance, "slew_buf": slew, "t_release": release}


def stage(folder, include, net):
    values = ngspice(DECKS / "diffamp_ac.sp", folder / "ac", include)
    open_loop = measure.read_wrdata(folder / "ac" / "diffamp_open.dat",
                                    ["frequency", "h_re", "h_im"])
    a0 = abs(open_loop["h_re"][0] + 1j * open_loop["h_im"][0])

    # the network's own capacitance shapes the loop in place, so the unity-gain frequency
    # and second pole come from the closed-loop response with it
    ngspice(DECKS / "diffamp_tran.sp", folder / "tran", include)
    loop = measure.read_wrdata(folder / "tran" / "diffamp_loop.dat",
                               ["frequency", "g_re", "g_im"])
    beta = 1.0 / (1.0 + net["r4"] / net["r3"] + net["r4"] / net["r5"])
    fit = measure.closed_loop_fit(loop["frequency"], loop["g_re"] + 1j * loop["g_im"], beta)

    record = measure.read_wrdata(folder / "tran" / "diffamp_tran.dat", ["time", "v(out)"])
    time, out = record["time"], record["v(out)"]
    # benches/model/diffamp_tran.sp swings the output up at 3 us and down at 10 us
    slew = slew_both_ways(time, out, 3e-6, 10e-6, 1, "diffamp_tran.sp")
    return {
        "a0_diff": a0, "ugf_diff": fit["ugf_hz"], "p2_diff": fit["p2_hz"],
        "slew_diff": slew,
        "out_low": float(out[time >= 1e-6].min()), "out_high": float(out.max()),
        "i_diff_active": figure(values, "i_active", "diffamp_ac.sp"),
        "i_diff_down": figure(values, "i_down", "diffamp_ac.sp"),
    }


CARD = ["t_start", "t_ready", "vfg_ratio", "cs", "ca", "cc", "cb", "cg", "r_gate",
        "r_plate", "r_ret", "a0_buf", "ugf_buf", "p2_buf", "slew_buf", "cm_buf", "v_bal",
        "a0_diff", "ugf_diff", "p2_diff", "slew_diff", "cm_diff", "r3", "r4", "r5",
        "out_low", "out_high", "i_active", "i_down"]


def parameters(folder):
    header, netlist, vdd = corner()
    include = f".include {header}\n.include {netlist}\n"
    values = {"r_plate": R_PLATE}
    caps = capacitors(netlist, folder / "units", include)
    values.update(caps)
    values.update(bias(folder / "bias", include, vdd))
    net = network(folder / "rnet", include)
    values.update(net)
    values.update(buffer(folder / "fgbuf_ac", include, caps))
    values.update(buffer_steps(folder / "fgbuf_tran", include, vdd))
    values.update(stage(folder / "diffamp", include, net))
    values["i_active"] = (values["i_bias_active"] + 2 * values["i_buf_active"]
                          + values["i_diff_active"])
    values["i_down"] = values["i_bias_down"] + 2 * values["i_buf_down"] + values["i_diff_down"]
    for name, value in values.items():
        if not math.isfinite(value):
            raise RunError(f"{name} is {value}")
    return values


def write_card(values, path, label):
    lines = [f"* model card from the block runs of scripts/model_params.py, {label}",
             ".model akagate_fit akagate_model ("]
    lines += [f"+ {name}={values[name]:.6g}" for name in CARD]
    lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")


def write_table(values, path):
    with open(path, "w") as handle:
        for name in sorted(values):
            handle.write(f"{name} {values[name]:.6g}\n")


def model_card(folder):
    """Block runs in folder, then the card folder/akagate_model.inc and the table
    folder/parameters.txt; returns the card's path."""
    folder.mkdir(parents=True, exist_ok=True)
    values = parameters(folder)
    card = folder / "akagate_model.inc"
    write_card(values, card, f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}")
    write_table(values, folder / "parameters.txt")
    return card


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        model_card(pathlib.Path(argv[1]).resolve())
    except (RunError, ValueError) as error:
        sys.exit(f"model_params: {error}")


if __name__ == "__main__":
    main(sys.argv)
