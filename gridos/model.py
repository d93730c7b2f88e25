"""Charge-based model of the converter's period, fitted to block benches at one corner.

The ring's period is one charge phase and a fixed set of logic delays:

    t_charge = (Q_var(VCTRL, V_start -> V_top) + C_par * (V_top - V_start)) / I
    f        = 1 / (t_charge + t_rest)

Q_var comes from the varactor pair on the real follower (charge deck), I and C_par from the
ring at both input ends, whose varactor charges the same corner's charge deck measures, and
t_rest (driver, reset, trigger) from the same ring run. Usage: python3 -m gridos.model bench
(from signoff, prints agreement_pct), python3 -m gridos.model record (make model).
"""
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from gridos import measure

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MID_VOLTS = 0.45
BENCH_POINTS = [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9]


class ModelError(RuntimeError):
    """A bench the model needs did not run, or printed no usable figure."""


# ---- Reading bench output ----

def read_figures(text, names):
    """The figures `names` from the `name = number` lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{match.group(1)}: {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("figures missing from the bench output: " + ", ".join(missing))
    return found


# ---- The equations ----

@dataclass
class Charge:
    """Varactor charge drawn from OUTA as it rises from VSS, at each input point."""
    vin: np.ndarray        # input (V)
    vctrl: np.ndarray      # control node at the start of the ramp (V)
    volts: np.ndarray      # OUTA level (V), one grid for every input
    charge: np.ndarray     # [input, level] (C)

    def at(self, vin, volts):
        """Q_var(VIN, 0 -> volts), interpolated in level, then in input."""
        if not self.vin[0] <= vin <= self.vin[-1]:
            raise ModelError(f"input {vin} V outside the charge table ({self.vin[0]} to {self.vin[-1]} V)")
        if not self.volts[0] <= volts <= self.volts[-1]:
            raise ModelError(f"OUTA level {volts} V outside the charge table")
        by_input = np.array([np.interp(volts, self.volts, row) for row in self.charge])
        return float(np.interp(vin, self.vin, by_input))

    def window(self, vin, start, top):
        """Q_var(VIN, start -> top); a start a few mV under VSS (the reset's undershoot) counts as VSS."""
        return self.at(vin, top) - self.at(vin, max(start, self.volts[0]))


@dataclass
class RingPoint:
    """One input end of the ring bench."""
    vin: float
    period: float          # s
    charge_time: float     # s, SY falling to SX falling
    v_top: float           # V, OUTA at the end of the charge phase
    v_start: float = 0.0   # V, OUTA where the reset let go


@dataclass
class Period:
    current: float         # I, the mirrored timing current (A)
    c_par: float           # C_par, OUTA's own capacitance (F)
    t_rest: float          # driver, reset and trigger delays (s)

    def charge_time(self, q_var, swing):
        return (q_var + self.c_par * swing) / self.current

    def frequency(self, q_var, swing):
        return 1.0 / (self.charge_time(q_var, swing) + self.t_rest)


def fit(points, charge):
    """I and C_par from t_charge * I - C_par * (V_top - V_start) = Q_var over the ring's input ends."""
    if len(points) < 2:
        raise ModelError("the fit needs the ring at two input ends at least")
    rows = np.array([[point.charge_time, -(point.v_top - point.v_start)] for point in points])
    q_var = np.array([charge.window(point.vin, point.v_start, point.v_top) for point in points])
    (current, c_par), *_ = np.linalg.lstsq(rows, q_var, rcond=None)
    if not current > 0:
        raise ModelError(f"fitted timing current {current:.3g} A is not positive: the charge does not follow the period")
    t_rest = float(np.mean([point.period - point.charge_time for point in points]))
    return Period(float(current), float(c_par), t_rest)


def levels(points, vin):
    """OUTA's levels at the start and end of the charge phase, on the line through the ring's input ends."""
    ends = sorted(points, key=lambda point: point.vin)
    inputs = [point.vin for point in ends]
    start = float(np.interp(vin, inputs, [point.v_start for point in ends]))
    top = float(np.interp(vin, inputs, [point.v_top for point in ends]))
    return start, top


def predict(period, charge, points, vin):
    start, top = levels(points, vin)
    return period.frequency(charge.window(vin, start, top), top - start)


def agreement_pct(model_hz, transistor_hz):
    if not transistor_hz > 0:
        raise ModelError(f"transistor frequency {transistor_hz} Hz")
    return 100.0 * abs(model_hz / transistor_hz - 1.0)


def worst(values):
    """The (key, value) of largest magnitude."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    return max(values.items(), key=lambda item: abs(item[1]))


# ---- Decks ----

def deck(body, header, netlist):
    """A bench deck with signoff's corner header and netlist, $ROOT filled in."""
    lines = body.replace("$ROOT", str(ROOT)).splitlines()
    title, rest = lines[0], lines[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *rest]) + "\n"


def charge_deck(inputs, extra=""):
    """Varactor pair on the follower at each input, OUTA ramped slowly from VSS past VDDL."""
    lines = [
        "gridos model: varactor charge against OUTA's level at each input",
        "* Each follower starts from its operating point, enabled; OUTA ramps after 1 us.",
        extra,
        "vvddh vddh 0 {vdd}",
        "ven en 0 {vdd}",
        "voutb outb 0 pwl(0 {vcore} 1u {vcore} 1.02u 0)",
    ]
    for index, vin in enumerate(inputs):
        lines += [
            f"vsrc{index} src{index} 0 {vin:.4f}",
            f"rsensor{index} src{index} vin{index} 100k",
            f"xfol{index} vddh 0 vin{index} en vctrl{index} gridos_follower",
            f"xvar{index} outa{index} outb vctrl{index} gridos_varactor",
            f"vouta{index} outa{index} 0 pwl(0 0 1u 0 2u {{1.2 * vcore}} 2.2u {{1.2 * vcore}})",
        ]
    saves = " ".join(f"v(vctrl{index}) i(vouta{index})" for index in range(len(inputs)))
    lines += [
        ".control",
        f"save v(outa0) {saves}",
        "tran 2n 2.1u",
        "linearize",
        f"wrdata charge.txt v(outa0) {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_charge(path, inputs):
    t, signals = measure.read_waveform(path, signals=1 + 2 * len(inputs))
    outa = signals[0]
    ramp = (t >= 1e-6) & (t <= 2e-6)
    if np.count_nonzero(ramp) < 50:
        raise ModelError(f"{path}: too few points on the ramp")
    start = np.argmax(t >= 1e-6)
    volts = np.linspace(0.0, float(outa[ramp][-1]) * 0.999, 80)
    charge, vctrl = [], []
    for index in range(len(inputs)):
        control, current = signals[1 + 2 * index], signals[2 + 2 * index]
        # the source's current flows out of OUTA into the varactor: its integral is the charge
        drawn = -np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
        drawn -= drawn[start]
        charge.append(np.interp(volts, outa[ramp], drawn[ramp]))
        vctrl.append(float(control[start]))
    table = Charge(np.array(inputs), np.array(vctrl), volts, np.array(charge))
    if np.any(np.diff(table.charge[:, -1]) <= 0):
        raise ModelError(f"{path}: the varactor charge does not rise with the input")
    return table


RING_FIGURES = ["f_khz_0", "f_khz_0p9", "charge_ns_0", "charge_ns_0p9", "v_top_mv_0", "v_top_mv_0p9",
                "v_start_mv_0", "v_start_mv_0p9",
                "driver_rise_pct", "reset_share_pct", "trigger_rise_pct", "driver_fall_pct"]


def ring_points(figures):
    points = []
    for vin, end in ((0.0, "0"), (0.9, "0p9")):
        points.append(RingPoint(vin, 1e-3 / figures[f"f_khz_{end}"], 1e-9 * figures[f"charge_ns_{end}"],
                                1e-3 * figures[f"v_top_mv_{end}"], 1e-3 * figures[f"v_start_mv_{end}"]))
    return points


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def write_spiceinit(folder):
    """The start-up file, swapped in whole so that an ngspice starting beside us never reads it
    half written. A truncated one left a run without ng_nomodcheck and hsa, and the kit's
    BSIM4 bins then stopped it with a parameter fatal."""
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, folder / ".spiceinit")


def check_started(name, log):
    """ngspice names its compatibility mode first; without hsa it did not read the start-up file."""
    if "Compatibility modes selected: hs a" not in log:
        raise ModelError(f"{name}: ngspice ran without the start-up file (no hsa compatibility mode)")


def run(folder, name, text):
    """Runs one deck in the folder; its log must end cleanly."""
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {done.returncode} (see {folder / name}.log)")
    check_started(name, log)
    return log


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("run through signoff: " + ", ".join(missing) + " not set")
    return {name: os.environ[name] for name in names}


def fitted(folder, header, netlist, inputs, extra=""):
    """Charge table and period terms at one corner (and one temperature or rail, through extra)."""
    ring_text = deck((ROOT / "benches/ring_load.sp").read_text(), header, netlist)
    if extra:
        ring_text = ring_text.replace(".control", extra + "\n.control", 1)
    tag = re.sub(r"\W+", "_", extra).strip("_")
    with ThreadPoolExecutor(max_workers=2) as pool:
        charge_job = pool.submit(run, folder, f"charge{tag}", deck(charge_deck(inputs, extra), header, netlist))
        ring_job = pool.submit(run, folder, f"ring{tag}", ring_text)
        charge_job.result()
        ring_log = ring_job.result()
    (folder / "charge.txt").rename(folder / f"charge{tag}.txt")
    charge = read_charge(folder / f"charge{tag}.txt", inputs)
    figures = read_figures(ring_log, RING_FIGURES)
    points = ring_points(figures)
    return charge, points, fit(points, charge), figures


def noise_deck():
    """The timing stage's output current noise, OUTA held at VSS as at the start of the ramp.

    Anywhere between the trigger's two trips the operating point may settle in either state
    (a nodeset does not hold it), so OUTA sits at VSS, where SX is high and SY low for certain.
    """
    return "\n".join([
        "gridos model: timing stage current noise at the trip level",
        "* Operating point, enabled, OUTA held at VSS by a source.",
        ".include $ROOT/cells/wires.spice",
        "vddl vddl 0 {vcore}",
        "venl enl 0 dc {vcore} ac 1",
        "venlb enlb 0 0",
        "xndbb vddl 0 enlb vbn gridos_ndbb",
        "xpdbb vddl 0 enl vbp gridos_pdbb",
        "xr vddl 0 vbn vbp enl enlb outa outb sp sn gridos_ring",
        "xwires vddl 0 outa outb 0 sp sn vbn vbp enl enlb 0 0 gridos_wires",
        "csp sp 0 2f",
        "csn sn 0 2f",
        "vouta outa 0 dc 0",
        "* the current into OUTA's source as a voltage, 1 V per A",
        "hsense nout 0 vouta 1",
        ".control",
        "op",
        "print i(vouta)",
        "noise v(nout) venl dec 20 100 1g",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def period_jitter(frequency, density, current, charge_time, lowest=1e3):
    """Period jitter (s rms) of a charge phase: the charge noise over the phase, over I.

    sigma_Q^2 = integral of S_I(f) * (sin(pi f T) / (pi f))^2 df, from the lowest frequency that
    the counter's gate still sees as jitter rather than as a slow drift of the frequency.
    """
    keep = frequency >= lowest
    f, s_i = frequency[keep], density[keep] ** 2
    window = (np.sin(np.pi * f * charge_time) / (np.pi * f)) ** 2
    sigma_q = math.sqrt(np.trapezoid(s_i * window, f))
    return sigma_q / current


def show(name, value):
    print(f"{name} = {value:.6g}")


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the whole converter runs beside the block benches
        mid_job = pool.submit(run, folder, "mid", deck((ROOT / "benches/mid.sp").read_text(), header, netlist))
        charge, points, period, figures = fitted(folder, header, netlist, BENCH_POINTS)
        mid_job.result()
    t, (fout,) = measure.read_waveform(folder / "mid_fout.txt")
    transistor = measure.oscillation(t, fout, periods=10).frequency
    model = predict(period, charge, points, MID_VOLTS)
    show("i_na", 1e9 * period.current)
    show("c_par_ff", 1e15 * period.c_par)
    show("t_rest_ns", 1e9 * period.t_rest)
    show("q_mid_fc", 1e15 * charge.window(MID_VOLTS, *levels(points, MID_VOLTS)))
    curve = curve_figures({"vin": BENCH_POINTS, "f_hz": [predict(period, charge, points, vin) for vin in BENCH_POINTS]})
    show("f_mid_model_khz", model / 1e3)
    show("span_khz", curve["span"] / 1e3)
    show("inl_pct", curve["inl_pct"])
    show("f_mid_transistor_khz", transistor / 1e3)
    show("agreement_pct", agreement_pct(model, transistor))


# ---- Records for make model ----

SWEEP_POINTS = [round(0.01 * step, 2) for step in range(91)]
MISMATCH_SEEDS = range(11, 19)
SENSITIVITY = {"temp_minus_10": -10.0, "temp_plus_10": 10.0, "vcore_minus_10mv": -0.01, "vcore_plus_10mv": 0.01}


def corner_values():
    return float(os.environ.get("SIGNOFF_TEMP", "27")), float(os.environ.get("SIGNOFF_VCORE", "0.35"))


def record():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temp, vcore = corner_values()
    charge, points, period, _ = fitted(folder, header, netlist, SWEEP_POINTS)
    result = {"corner": env["SIGNOFF_CORNER"], "period": asdict(period),
              "vin": SWEEP_POINTS, "f_hz": [predict(period, charge, points, vin) for vin in SWEEP_POINTS]}
    for name, step in SENSITIVITY.items():
        extra = f".temp {temp + step}" if name.startswith("temp") else f".param vcore={vcore + step}"
        charge_s, points_s, period_s, _ = fitted(folder, header, netlist, [0.0, MID_VOLTS, 0.9], extra)
        result[name] = predict(period_s, charge_s, points_s, MID_VOLTS)
    if env["SIGNOFF_CORNER"] == "tt":
        result["mismatch"] = []
        for seed in MISMATCH_SEEDS:
            # a seed set after the header's own is not taken: the header is written anew
            text = Path(header).read_text()
            text = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", text)
            text = re.sub(r"\.option seed=\d+", f".option seed={seed}", text)
            sample = folder / f"header_seed{seed}.spice"
            sample.write_text(text)
            charge_m, points_m, period_m, _ = fitted(folder, sample, netlist, [0.0, MID_VOLTS, 0.9], f"* mismatch seed {seed}")
            result["mismatch"].append(predict(period_m, charge_m, points_m, MID_VOLTS))
    mid_start, mid_top = levels(points, MID_VOLTS)
    log = run(folder, "noise", deck(noise_deck(), header, netlist))
    held = re.search(r"i\(vouta\)\s*=\s*(\S+)", log)
    if not held or float(held.group(1)) <= 0:
        raise ModelError("noise: OUTA's source does not take the timing current")
    t, (density,) = measure.read_waveform(folder / "noise.txt")
    charge_time = period.charge_time(charge.window(MID_VOLTS, mid_start, mid_top), mid_top - mid_start)
    result["jitter_s"] = period_jitter(t, density, period.current, charge_time)
    result["charge_time_s"] = charge_time
    out = ROOT / "build" / "model"
    out.mkdir(parents=True, exist_ok=True)
    result["temp"], result["vcore"] = temp, vcore
    (out / f"{env['SIGNOFF_CORNER']}_{temp:g}C_{1000 * vcore:.0f}mV.json").write_text(json.dumps(result, indent=1))
    show("f_mid_model_khz", predict(period, charge, points, MID_VOLTS) / 1e3)
    show("jitter_ps", 1e12 * result["jitter_s"])


# ---- Dose-error budget and tables (make model) ----

FULL_SCALE_GY = 25.0       # 0 to 0.9 V of sensor output over the dose range
PROCESS_CORNERS = ["ss", "ff", "sf", "fs"]


def load_records(folder):
    records = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            record = json.loads(path.read_text())
            records[path.stem] = record
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not a record ({error})") from None
    if not records:
        raise ModelError(f"no model records in {folder}: run make model")
    return records


def curve_figures(record):
    vin, f = np.array(record["vin"]), np.array(record["f_hz"])
    change = f[-1] - f[0]
    line = f[0] + change * (vin - vin[0]) / (vin[-1] - vin[0])
    reversals = int(np.sum(np.diff(f) * np.sign(change) <= 0))
    return {"f0": f[0], "fmid": float(np.interp(MID_VOLTS, vin, f)), "f9": f[-1], "span": abs(change),
            "inl_pct": 100 * float(np.max(np.abs(f - line))) / abs(change), "reversals": reversals}


def pick(records, corner, temp=27.0, vcore=0.35):
    for record in records.values():
        if record["corner"] == corner and record["temp"] == temp and abs(record["vcore"] - vcore) < 1e-6:
            return record
    raise ModelError(f"no model record at {corner}, {temp:g} C, {1000 * vcore:.0f} mV")


def budget(records):
    """Dose error before calibration, in Gy, by cause (tt's slope converts frequency to dose)."""
    tt = pick(records, "tt")
    typical = curve_figures(tt)
    per_gy = typical["span"] / FULL_SCALE_GY
    process = {}
    for name, corner in (("ss", "ss_cold"), ("ff", "ff_hot"), ("sf", "sf"), ("fs", "fs")):
        process[name] = (curve_figures(pick(records, corner))["fmid"] - typical["fmid"]) / per_gy
    # temperature over the +/-10 C that the records measure; the slope does not hold out to 0 and 70 C
    temperature = max(abs(tt["temp_plus_10"] - typical["fmid"]), abs(tt["temp_minus_10"] - typical["fmid"]))
    terms = {
        "process": worst(process)[1],
        "temperature": temperature / per_gy,
        "rail": max(abs(tt["vcore_plus_10mv"] - typical["fmid"]), abs(tt["vcore_minus_10mv"] - typical["fmid"])) / per_gy,
        "mismatch": float(np.std(tt["mismatch"], ddof=1)) / per_gy if len(tt.get("mismatch", [])) > 1 else float("nan"),
        "nonlinearity": typical["inl_pct"] / 100 * FULL_SCALE_GY,
        "jitter": tt["jitter_s"] / tt["charge_time_s"] * typical["fmid"] / per_gy,
    }
    return terms, process, per_gy


def report():
    records = load_records(ROOT / "build" / "model")
    lines = ["| corner | temp (C) | VDDL (mV) | I (nA) | C_par (fF) | t_rest (ns) | f at 0 / 0.45 / 0.9 V (kHz) | span (kHz) | INL | jitter (ns rms) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, record in records.items():
        figures = curve_figures(record)
        period = record["period"]
        jitter = f"{1e9 * record['jitter_s']:.1f}" if "jitter_s" in record else ""
        lines.append(f"| {record['corner']} | {record['temp']:g} | {1000 * record['vcore']:.0f} | {1e9 * period['current']:.1f} | "
                     f"{1e15 * period['c_par']:.0f} | {1e9 * period['t_rest']:.0f} | {figures['f0'] / 1e3:.0f} / {figures['fmid'] / 1e3:.0f} / "
                     f"{figures['f9'] / 1e3:.0f} | {figures['span'] / 1e3:.0f} | {figures['inl_pct']:.1f}% | {jitter} |")
    terms, process, per_gy = budget(records)
    lines += ["", f"Dose error before calibration, tt's slope {per_gy / 1e3:.2f} kHz/Gy over {FULL_SCALE_GY:g} Gy:", "",
              "| cause | error (Gy) |", "|---|---|"]
    for name, value in terms.items():
        lines.append(f"| {name} | {value:+.2f} |")
    total = math.sqrt(sum(value ** 2 for value in terms.values() if math.isfinite(value)))
    lines.append(f"| root sum of squares | {total:.2f} |")
    lines += ["", "Process, at 27 C and nominal rails: " + ", ".join(f"{name} {value:+.1f} Gy" for name, value in process.items()) + "."]
    print("\n".join(lines))


def frequencies():
    """The counter bench's stimulus: each corner's frequency at both input ends, own conditions."""
    records = load_records(ROOT / "build" / "model")
    print("# corner vin_volts f_khz: the model's output frequency at each corner and both input ends")
    print("# generated by make model (python3 -m gridos.model frequencies) from its records; do not edit")
    for corner in ("tt", "ss_cold", "ff_hot", "sf", "fs"):
        at_corner = [record for record in records.values() if record["corner"] == corner]
        if not at_corner:
            raise ModelError(f"no model record at {corner}")
        record = max(at_corner, key=lambda record: abs(record["temp"] - 27))
        for vin in (0.0, 0.9):
            f = float(np.interp(vin, record["vin"], record["f_hz"]))
            print(f"{corner} {vin:g} {f / 1e3:.1f}")


def main(argv):
    commands = {"bench": bench, "record": record, "report": report, "frequencies": frequencies}
    if len(argv) != 2 or argv[1] not in commands:
        sys.exit("usage: python3 -m gridos.model bench|record|report|frequencies")
    try:
        commands[argv[1]]()
    except (ModelError, measure.WaveformError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv)
