# ============================================================================
# model_params.py    Block runs that set the loop model's parameters
# ============================================================================
import concurrent.futures
import math
import os
import re
import subprocess
import threading
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.response import fall_rate, harmonic_phasors, settled_level, time_constant, two_time_constants
from meas.spectrum import cycle_mean
from meas.waveform import MeasurementError, column, read_columns

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 2.44e9
PERIOD = 1 / CARRIER
HARMONICS = 9
# Simulations run side by side, two unless MODEL_JOBS says otherwise
PARALLEL = int(os.environ.get("MODEL_JOBS", "2"))

# PA chain: VPA levels a factor of 1.3 apart, each held 3 ns
VPA_LEVELS = tuple(round(0.06 * 1.3 ** k, 4) for k in range(13))
PA_START = 3e-9
PA_DWELL = 3e-9
PA_WINDOW = 3 * PERIOD

# Detector law: the levels around the trip and one near code 32. VDET is read
# against VREP of a replica in the same run, because both followers settle
# from their start-up with about 30 ns at ss_cold.
TRIP_GUESS_MV = 108.4
LAW_LOW_MV = 0.93 * TRIP_GUESS_MV
LAW_HIGH_MV = 1.07 * TRIP_GUESS_MV
LAW_FAR_MV = 330.0
DETECTOR_STOP = 260e-9
DETECTOR_WINDOW = 20e-9
DETECTOR_DRIFT = 0.2e-3
DIFFERENCE_DRIFT = 0.1e-3
FAR_DRIFT = 1e-3

# DAC and LDO: start-up at code 32, a 16-LSB step up and back, then every code
# for one strobe interval. One DAC feeds three LDOs, whose inputs are gates, and
# each LDO carries its own load resistor. The step terms come from the first
# two. The 2 kohm copy brackets the PA at the lowest codes, where it draws a
# fifth to a tenth of its current per volt at the trip.
LOAD_OHMS = (400.0, 100.0)
LIGHT_OHMS = 2000.0
COPY_OHMS = LOAD_OHMS + (LIGHT_OHMS,)
STROBE = 250e-9
EN_RISE = 10e-9
STEP_UP = 500e-9
STEP_DOWN = 900e-9
STAIR_LOW = 1300e-9
STAIR_START = 1600e-9
START_CODE = 32

# Detector step: the matched waveform scaled from 0.6 to 1.4 and back
STEP_LOW = 0.6
STEP_HIGH = 1.4
ATTACK_AT = 300e-9
DROOP_AT = 600e-9
STEP_STOP = 900e-9


class SimulationError(RuntimeError):
    pass


# CPU seconds of the ngspice runs, by the first word of the deck name
CPU_SECONDS = defaultdict(float)
CPU_LOCK = threading.Lock()


# ----------------------------------------------------------------------------
# Port loads
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Load:
    gamma: float
    phase: float

    @property
    def name(self):
        if self.gamma == 0:
            return "matched"
        return f"gamma{round(self.gamma * 100):02d}_phase{round(self.phase):03d}"

    def impedance(self):
        reflection = self.gamma * np.exp(1j * np.radians(self.phase))
        return 50 * (1 + reflection) / (1 - reflection)

    def lines(self, port="RFOUT"):
        """A resistor with a series inductor, or a series capacitor past 180 degrees."""
        z = self.impedance()
        omega = 2 * math.pi * CARRIER
        if abs(z.imag) < 1e-6:
            return [f"rport {port} 0 {z.real:.6g}"]
        if z.imag > 0:
            return [f"lport {port} port_mid {z.imag / omega:.6g}", f"rport port_mid 0 {z.real:.6g}"]
        return [f"cport {port} port_mid {1 / (omega * -z.imag):.6g}", f"rport port_mid 0 {z.real:.6g}"]


def row_loads():
    """Matched, reflection 0.3 every 45 degrees and 0.6 every 15 degrees."""
    return ([Load(0.0, 0.0)] + [Load(0.3, float(phase)) for phase in range(0, 360, 45)]
            + [Load(0.6, float(phase)) for phase in range(0, 360, 15)])


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                   r"Too (few|many) parameters", re.M)


def header_files():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by the command bench")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist


def simulate(folder, name, body, stop, vectors, step="5p", largest="20p"):
    """Run one transient deck on the bench's header and cells and return its columns."""
    header, netlist = header_files()
    deck = Path(folder) / f"{name}.spice"
    table = Path(folder) / f"{name}.txt"
    deck.write_text("\n".join([
        f"* {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/detect/detector_levels.spice"',
        f".param carrier = {CARRIER}",
        body,
        ".save " + " ".join(vectors),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        f"tran {step} {stop:.6g} 0 {largest}",
        f"wrdata {table.name} " + " ".join(vectors),
        ".endc",
        ".end",
        ""]))
    seconds = run_deck(deck)
    with CPU_LOCK:
        CPU_SECONDS[name.split("_")[0]] += seconds
    return read_columns(table)


def run_deck(deck):
    """Run ngspice on a deck in its own folder, log beside it; returns its CPU seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    found = ERROR.search(log.read_text(errors="replace"))
    if code != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed on {deck}: {cause}")
    return usage.ru_utime + usage.ru_stime


def in_parallel(jobs):
    """Run (function, arguments) pairs PARALLEL at a time and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# ----------------------------------------------------------------------------
# PA chain into a load, VPA stepped from a source
# ----------------------------------------------------------------------------
# VPA comes through 10 ohm onto a copy of the LDO's decoupling capacitor. The
# pass device is a high impedance at the carrier, so the capacitor alone must
# carry the carrier current. Through 1 ohm the port gave 2 % less per volt of
# VPA than behind the LDO, and 10 to 50 ohm gave the LDO's figure.
def pa_level_ends():
    return [PA_START + (k + 1) * PA_DWELL for k in range(len(VPA_LEVELS))]


def pa_chain(folder, load):
    ends = pa_level_ends()
    points = [(0, VPA_LEVELS[0])]
    for level, end in zip(VPA_LEVELS[1:], ends):
        points += [(end, points[-1][1]), (end + 0.1e-9, level)]
    body = "\n".join([
        "vdd     VDD      0  {vdd}",
        "brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))",
        "rrf     rf_src   RFIN 50",
        f"vpasrc  vpa_src  0  {pwl(points)}",
        "rpa     vpa_src  VPA 10",
        "xcdec   VPA 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=19 m=19",
        "ven     en_src   0  {vdd}",
        "ren     en_src   EN 50",
        "rdeten  en_src   DET_EN 50",
        "vvcm    vcm_src  0  {vcm_v}",
        "rvcm    vcm_src  VCM 10k",
        "xfront  RFIN a_hi a_lo VDD 0                 drv_front",
        "xlast   a_hi a_lo ph_hi ph_lo VDD 0          drv_last",
        "xpa     ph_hi ph_lo VPA sw VDD 0             pa_nn",
        "xmatch  sw RFOUT 0                           match",
        "xdet    RFOUT VCM EN DET_EN VDET VDD 0       envdet",
        "cw_sw     sw     0 15f",
        "cw_rfout  RFOUT  0 15f",
        *load.lines()])
    columns = simulate(folder, f"pa_{load.name}", body, ends[-1], ["v(RFOUT)", "v(VPA)", "i(vpasrc)"])
    t = column(columns, "time")
    levels = []
    for end in ends:
        start = end - PA_WINDOW
        dc, phasors = harmonic_phasors(t, column(columns, "v(RFOUT)"), CARRIER, HARMONICS, start, end)
        levels.append({
            "vpa": cycle_mean(t, column(columns, "v(VPA)"), CARRIER, start, end),
            "current": -cycle_mean(t, column(columns, "i(vpasrc)"), CARRIER, start, end),
            "port": abs(phasors[0]),
            "dc": dc,
            "phasors": phasors})
    if any(b["port"] <= a["port"] for a, b in zip(levels, levels[1:])):
        raise MeasurementError(f"port amplitude into {load.name} does not rise with VPA")
    return levels


# ----------------------------------------------------------------------------
# Detector alone, driven by the port waveform through 1 ohm
# ----------------------------------------------------------------------------
def waveform_source(name, node, dc, phasors, scale=""):
    terms = [f"{dc:.6g}"] + [f"{abs(p):.6g} * cos({order} * 2 * pi * carrier * time + {np.angle(p):.6f})"
                             for order, p in enumerate(phasors, start=1)]
    expression = " + ".join(terms)
    if scale:
        expression = f"{scale} * ({expression})"
    return [f"b{name} {name}_emf 0 v = {expression}", f"r{name} {name}_emf {node} 1"]


def detector_instance(name, dc, phasors, scale=""):
    return [*waveform_source(name, f"{name}_port", dc, phasors, scale),
            f"v{name}vcm {name}_vcm_src 0 {{vcm_v}}",
            f"r{name}vcm {name}_vcm_src {name}_vcm 10k",
            f"x{name} {name}_port {name}_vcm EN DET_EN {name}_vdet VDD 0 envdet"]


DETECTOR_ENABLE = [
    "vdd     VDD      0  {vdd}",
    "ven     en_src   0  pwl(0 0 1n 0 1.5n {vdd})",
    "ren     en_src   EN 50",
    "rdeten  en_src   DET_EN 50"]

REPLICA = [
    "vtgt    tgt_src  0  {vtarget_v}",
    "rtgt    tgt_src  VTARGET 10k",
    "xrep    VTARGET EN DET_EN VREP VDD 0         replica"]


def law_levels(levels, span=(LAW_LOW_MV, LAW_HIGH_MV)):
    """Indices of the PA levels that bracket span (mV) around the trip, and of the one nearest
    code 32 (or None)."""
    ports = np.array([level["port"] * 1e3 for level in levels])
    low = np.nonzero(ports <= span[0])[0]
    high = np.nonzero(ports >= span[1])[0]
    if low.size == 0 or high.size == 0:
        raise MeasurementError(f"the PA levels ({ports[0]:.1f} to {ports[-1]:.1f} mV) do not bracket the trip")
    chosen = list(range(low[-1], high[0] + 1))
    far = int(np.argmin(np.abs(np.log(ports / LAW_FAR_MV))))
    return chosen, (far if far > chosen[-1] else None)


def detector_law(folder, load, levels, span):
    """Settled VDET less VREP at each chosen level, and the settled VREP."""
    near, far = law_levels(levels, span)
    chosen = near + ([far] if far is not None else [])
    body = DETECTOR_ENABLE + REPLICA
    for k in chosen:
        body += detector_instance(f"d{k}", levels[k]["dc"], levels[k]["phasors"])
    vectors = ["v(VREP)"] + [f"v(d{k}_vdet)" for k in chosen]
    columns = simulate(folder, f"det_{load.name}", "\n".join(body), DETECTOR_STOP, vectors)
    t = column(columns, "time")
    vrep = column(columns, "v(VREP)")
    law = [(levels[k]["port"], settled_level(t, column(columns, f"v(d{k}_vdet)") - vrep, DETECTOR_STOP,
                                             DETECTOR_WINDOW, FAR_DRIFT if k == far else DIFFERENCE_DRIFT))
           for k in chosen]
    if any(b[1] <= a[1] for a, b in zip(law, law[1:])):
        raise MeasurementError(f"VDET into {load.name} does not rise with the port amplitude")
    return law, settled_level(t, vrep, DETECTOR_STOP, DETECTOR_WINDOW, DETECTOR_DRIFT)


def detector_step(folder, level):
    """Attack and droop of the detector on a step of the matched port waveform."""
    envelope = pwl([(0, STEP_LOW), (ATTACK_AT, STEP_LOW), (ATTACK_AT + 1e-9, STEP_HIGH),
                    (DROOP_AT, STEP_HIGH), (DROOP_AT + 1e-9, STEP_LOW)])
    body = DETECTOR_ENABLE + [f"venv envelope 0 {envelope}"]
    body += detector_instance("step", level["dc"], level["phasors"], "v(envelope)")
    columns = simulate(folder, "det_step", "\n".join(body), STEP_STOP, ["v(step_vdet)"])
    t = column(columns, "time")
    vdet = column(columns, "v(step_vdet)")
    low = settled_level(t, vdet, ATTACK_AT, DETECTOR_WINDOW, DETECTOR_DRIFT)
    high = settled_level(t, vdet, DROOP_AT, DETECTOR_WINDOW, DETECTOR_DRIFT)
    attack = time_constant(t, vdet, ATTACK_AT, low, high)
    droop = fall_rate(t, vdet, DROOP_AT, high, low)
    return attack, droop


# ----------------------------------------------------------------------------
# DAC and LDO into two load resistors
# ----------------------------------------------------------------------------
def code_schedule():
    """(time, code) of every code change, and the times at which each code of the staircase is read."""
    changes = [(0.0, START_CODE), (STEP_UP, START_CODE + 16), (STEP_DOWN, START_CODE), (STAIR_LOW, 0),
               *((STAIR_START + code * STROBE, code) for code in range(64))]
    strobes = [STAIR_START + code * STROBE + STROBE for code in range(64)]
    return changes, strobes


def dac_ldo(folder):
    changes, strobes = code_schedule()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    body = ["vdd     VDD      0  {vdd}",
            "vddldo  VDD_LDO  0  {vdd}",
            f"ven     en_src   0  pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + 1e-9:.6g} {{vdd}})",
            "ren     en_src   EN 1k"]
    for bit in range(6):
        points = []
        for time, code in changes:
            level = vdd * ((code >> bit) & 1)
            if points and points[-1][1] != level:
                points += [(time, points[-1][1]), (time + 1e-9, level)]
            elif not points:
                points.append((0, level))
        body += [f"vb{bit}     b{bit}_src   0  {pwl(points)}", f"rb{bit}     b{bit}_src   d{bit}  1k"]
    body.append("xdac    d5 d4 d3 d2 d1 d0 vref VDD 0   dac6")
    for copy, ohms in enumerate(COPY_OHMS):
        body += [f"xldo{copy}   EN vref vpa{copy} VDD_LDO 0       ldo",
                 f"rload{copy}  vpa{copy} 0 {ohms:g}"]
    stop = strobes[-1] + 1e-9
    vectors = [f"v(vpa{copy})" for copy in range(len(COPY_OHMS))]
    columns = simulate(folder, "dac_ldo", "\n".join(body), stop, vectors, step="1n", largest="2n")
    t = column(columns, "time")
    result = []
    for copy in range(len(COPY_OHMS)):
        vpa = column(columns, f"v(vpa{copy})")
        at_strobe = np.interp(strobes, t, vpa)
        if copy >= len(LOAD_OHMS):
            result.append({"vpa": at_strobe})
            continue
        fast, slow, share, final = two_time_constants(t, vpa, STEP_UP + 0.5e-9, STEP_UP + STROBE)
        start_delay, start_tau = start_terms(t, vpa, EN_RISE + 0.5e-9, STEP_UP, fast, slow, share)
        result.append({"vpa": at_strobe, "tau_fast": fast, "tau_tail": slow, "tail_share": share,
                       "tau_start": start_tau, "start_delay": start_delay})
    return result


def start_terms(t, vpa, t_enable, t_stop, fast, slow, share):
    """Dead time and time constant of the start-up term that, with the step's own terms, best fit VPA from EN."""
    grid = np.linspace(t_enable, t_stop, 2001)
    samples = np.interp(grid, t, vpa)
    since = grid - t_enable
    final = samples[-1]
    settle = (1 - share) * (1 - np.exp(-since / fast)) + share * (1 - np.exp(-since / slow))
    best = None
    for delay in np.arange(0, 100e-9, 1e-9):
        running = np.clip(since - delay, 0, None)
        for tau in np.geomspace(1e-9, 500e-9, 200):
            model = final * (1 - np.exp(-running / tau)) * settle
            error = float(np.sum((model - samples) ** 2))
            if best is None or error < best[0]:
                best = (error, delay, tau)
    return float(best[1]), float(best[2])


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def vpa_for_load(ldo, conductance):
    """Settled VPA of every code, piecewise linear in load conductance between the copies
    (in the order of COPY_OHMS) and straight on past the outer two. conductance is one
    value or one per code."""
    siemens = np.array([1 / ohms for ohms in COPY_OHMS[:len(ldo)]])
    order = np.argsort(siemens)
    siemens = siemens[order]
    vpa = np.array([ldo[k]["vpa"] for k in order])
    codes = np.arange(vpa.shape[1])
    conductance = np.broadcast_to(np.asarray(conductance, dtype=float), codes.shape)
    segment = np.clip(np.searchsorted(siemens, conductance) - 1, 0, len(siemens) - 2)
    weight = (conductance - siemens[segment]) / (siemens[segment + 1] - siemens[segment])
    return vpa[segment, codes] + weight * (vpa[segment + 1, codes] - vpa[segment, codes])


def load_conductance(levels, vpa):
    """PA current over VPA at the given VPA, linear between the levels and held past the ends."""
    return np.interp(vpa, [level["vpa"] for level in levels],
                     [level["current"] / level["vpa"] for level in levels])


def code_vpa(ldo, levels, trip_conductance, rounds=4):
    """Settled VPA of every code with the PA's own conductance at that code's VPA."""
    vpa = vpa_for_load(ldo, trip_conductance)
    for _ in range(rounds):
        vpa = vpa_for_load(ldo, load_conductance(levels, vpa))
    return vpa


def write_params(path, load, levels, law, ldo, attack, droop, vrep, offset=0.0):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    ports = [level["port"] for level in levels]
    conductance = load_conductance(levels, np.interp(TRIP_GUESS_MV / 1e3, ports, [level["vpa"] for level in levels]))
    vpa = code_vpa(ldo, levels, conductance)
    nearest = 0 if abs(1 / conductance - LOAD_OHMS[0]) < abs(1 / conductance - LOAD_OHMS[1]) else 1
    terms = ldo[nearest]
    lines = [f"# Written by model/model_params.py at {corner} into {load.name}",
             f"# PA load {1 / conductance:.1f} ohm",
             "",
             "# DAC and LDO"]
    lines += [f"vpa_final {code:2d} {value:.6f}" for code, value in enumerate(vpa)]
    lines += [f"tau_fast_ns    {terms['tau_fast'] * 1e9:.4f}",
              f"tau_tail_ns    {terms['tau_tail'] * 1e9:.4f}",
              f"tail_share     {terms['tail_share']:.5f}",
              f"tau_start_ns   {terms['tau_start'] * 1e9:.4f}",
              f"start_delay_ns {terms['start_delay'] * 1e9:.4f}",
              "",
              "# PA chain"]
    for k, level in enumerate(levels):
        lines += [f"port_vpa {k:2d} {level['vpa']:.6f}", f"port_mv  {k:2d} {level['port'] * 1e3:.4f}"]
    lines += ["", "# Detector on the port waveform"]
    for k, (port, vdet) in enumerate(law):
        lines += [f"det_port_mv {k:2d} {port * 1e3:.4f}", f"det_v       {k:2d} {vdet:.6f}"]
    lines += [f"tau_attack_ns  {attack * 1e9:.4f}",
              f"droop_v_per_us {droop * 1e-6:.4f}",
              "",
              "# Replica and comparator",
              f"vrep_v         {vrep:.6f}",
              f"offset_v       {offset:.6f}",
              ""]
    Path(path).write_text("\n".join(lines))


def extract(folder, loads, offset=0.0, law_span=(LAW_LOW_MV, LAW_HIGH_MV)):
    """Run every block and write one parameter file per load; returns {load name: path}.
    offset is the comparator's input-referred offset in volts, positive raising VDET, and
    law_span the port amplitudes (mV) that the detector law must reach on both sides of the trip."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    matched = next((load for load in loads if load.gamma == 0), loads[0])

    # The DAC and LDO run is the longest, so it goes first
    jobs = [(dac_ldo, (folder,))] + [(pa_chain, (folder, load)) for load in loads]
    ldo, *chains = in_parallel(jobs)
    levels = dict(zip(loads, chains))

    jobs = [(detector_law, (folder, load, levels[load], law_span)) for load in loads]
    near = min(levels[matched], key=lambda level: abs(level["port"] * 1e3 - TRIP_GUESS_MV))
    jobs.append((detector_step, (folder, near)))
    *laws, (attack, droop) = in_parallel(jobs)
    laws = dict(zip(loads, laws))
    vrep = laws[matched][1]
    laws = {load: [(port, vrep + difference) for port, difference in law] for load, (law, _) in laws.items()}

    paths = {}
    for load in loads:
        path = folder / f"params_{load.name}.txt"
        write_params(path, load, levels[load], laws[load], ldo, attack, droop, vrep, offset)
        paths[load.name] = path
    return paths
