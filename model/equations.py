"""Calibration equations"""

from dataclasses import dataclass, field, replace

BASE_LSB = 12
BITS = 5
TRIAL = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
MAIN_PER_REPLICA = 4
SETTLE_CYCLES = 3
RELEASE_CYCLES = 2
TEMPERATURES = (-40.0, 27.0, 85.0)
CALIBRATION_TEMPERATURE = 27.0
SOLVE_TOLERANCE = 1e-12
SOLVE_STEPS = 100


@dataclass(frozen=True)
class Parameters:
    vddio: float
    r_zq: float
    g_sub: float
    k_hi: float
    k_lo: float
    v_os_a: float = 0.0
    v_os_b: float = 0.0
    v_n: float = 0.0
    a_a: float = 0.0
    a_b: float = 0.0
    dv: float = 0.0
    e_ratio: float = 0.0
    # Pull-down sub-leg conductance; zero takes g_sub, as the logic cases do
    g_sub_pd: float = 0.0
    # Relative change of a sub-leg's conductance with the voltage across it, from VDDIO/2 on, in
    # that voltage and its square (per V and per V^2), for each half. The switch and the poly
    # resistor are not linear, and with a constant conductance the model put ZQ 2.8 mV low and the
    # midpoint 7.3 mV high at the second trial of a tt calibration, 200 mV off its tap.
    bias_pu: tuple = (0.0, 0.0)
    bias_pd: tuple = (0.0, 0.0)

    @property
    def g_pd(self):
        return self.g_sub_pd if self.g_sub_pd > 0 else self.g_sub


@dataclass
class Result:
    code_pu: int
    code_pd: int
    decisions: list = field(default_factory=list)
    done_cycles: int = 0
    cal_err: bool = False


def replica_conductance(code: int, g_sub: float) -> float:
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0 to {TOP_CODE}")
    return (BASE_LSB + code) * g_sub


def main_conductance(code: int, g_sub: float, e_ratio: float = 0.0) -> float:
    return MAIN_PER_REPLICA * replica_conductance(code, g_sub) * (1.0 + e_ratio)


def impedance(code: int, g_sub: float, e_ratio: float = 0.0) -> float:
    return 1.0 / main_conductance(code, g_sub, e_ratio)


def bias_factor(terms, across: float, vddio: float) -> float:
    """A sub-leg's conductance with the given voltage across it, over its conductance at VDDIO/2."""
    shift = across - vddio / 2
    factor = 1.0 + terms[0] * shift + terms[1] * shift * shift
    if not factor > 0:
        raise ValueError(f"terms {terms} leave no conductance with {across:g} V across a sub-leg")
    return factor


def _settle(node, start):
    """Fixed point of a node voltage whose replica conductances follow the voltage across them."""
    voltage = start
    for _ in range(SOLVE_STEPS):
        updated = node(voltage)
        if abs(updated - voltage) < SOLVE_TOLERANCE:
            return updated
        voltage = updated
    raise ValueError(f"the replica node did not settle in {SOLVE_STEPS} steps")


def zq_voltage(p: Parameters, code: int) -> float:
    conductance = replica_conductance(code, p.g_sub)

    def node(voltage):
        g = conductance * bias_factor(p.bias_pu, p.vddio - voltage, p.vddio)
        return p.vddio * p.r_zq * g / (1.0 + p.r_zq * g)

    if not any(p.bias_pu):
        return node(0.0)
    return _settle(node, p.vddio / 2)


def midpoint_voltage(p: Parameters, code_pu: int, code: int) -> float:
    pull_up = replica_conductance(code_pu, p.g_sub)
    pull_down = replica_conductance(code, p.g_pd)

    def node(voltage):
        up = pull_up * bias_factor(p.bias_pu, p.vddio - voltage, p.vddio)
        down = pull_down * bias_factor(p.bias_pd, voltage, p.vddio)
        return p.vddio * up / (up + down)

    if not any(p.bias_pu) and not any(p.bias_pd):
        return node(0.0)
    return _settle(node, p.vddio / 2)


def pull_up_keep(p: Parameters, code: int) -> bool:
    return zq_voltage(p, code) < p.k_hi * p.vddio + p.v_os_a + p.v_n + p.a_a * p.dv


def pull_down_keep(p: Parameters, code_pu: int, code: int) -> bool:
    return midpoint_voltage(p, code_pu, code) > p.k_lo * p.vddio + p.v_os_b + p.v_n + p.a_b * p.dv


def _phase(keep, first_cycle, phase, decisions):
    code = TRIAL
    trial_bit = TRIAL
    cycle = first_cycle
    while trial_bit:
        kept = keep(code)
        decisions.append((cycle, phase, code, kept))
        code = (code if kept else code & ~trial_bit) | (trial_bit >> 1)
        trial_bit >>= 1
        cycle += 1
    return code, cycle


def search(p: Parameters) -> Result:
    # Count rising edges from reset release
    # Edges 1 and 2 pass the release through the synchroniser, edge 3 powers up and three settle.
    decisions = []
    first_pu = RELEASE_CYCLES + 1 + SETTLE_CYCLES + 1
    code_pu, cycle = _phase(lambda code: pull_up_keep(p, code), first_pu, "pu", decisions)

    # One edge hands the code to RPU2, then the pull-down bits
    code_pd, cycle = _phase(lambda code: pull_down_keep(p, code_pu, code), cycle + 1, "pd", decisions)

    # The edge after the last bit raises done
    cal_err = code_pu in (0, TOP_CODE) or code_pd in (0, TOP_CODE)
    return Result(code_pu, code_pd, decisions, cycle, cal_err)


def conductance_at(temperature: float, points: dict) -> float:
    """Quadratic through the sub-leg conductance at three temperatures."""
    if len(points) != 3:
        raise ValueError(f"need the conductance at three temperatures, got {sorted(points)}")
    total = 0.0
    for t_i, g_i in points.items():
        weight = 1.0
        for t_j in points:
            if t_j != t_i:
                weight *= (temperature - t_j) / (t_i - t_j)
        total += weight * g_i
    return total


def temperature_grid(points: dict, steps: int = 125):
    """Equal steps from the lowest to the highest temperature of the points, 1 C over -40 to 85 C."""
    low, high = min(points), max(points)
    return [low + (high - low) * index / steps for index in range(steps + 1)]


def drift(code: int, points: dict, e_ratio: float = 0.0, steps: int = 125):
    """Impedance over -40 to 85 C at a code frozen at 27 C, and the largest change in percent."""
    reference = impedance(code, conductance_at(CALIBRATION_TEMPERATURE, points), e_ratio)
    curve = []
    for temperature in temperature_grid(points, steps):
        curve.append((temperature, impedance(code, conductance_at(temperature, points), e_ratio)))
    worst = max(abs(value / reference - 1.0) for _, value in curve) * 100.0
    return curve, worst


def drift_pct(p27: Parameters, points_pu: dict, points_pd: dict) -> float:
    """Calibrate at 27 C, then the worse drift of the two halves."""
    result = search(p27)
    _, pull_up = drift(result.code_pu, points_pu, p27.e_ratio)
    _, pull_down = drift(result.code_pd, points_pd, p27.e_ratio)
    return max(pull_up, pull_down)


def drift_recal(p: Parameters, replica: dict, main: dict, steps: int = 125):
    """Impedance error of each half over -40 to 85 C with a new search at every temperature.

    replica and main hold the sub-leg conductance points of each half ("pu", "pd"). The curve holds
    (temperature, code_pu, code_pd, error_pu, error_pd), and the errors are in percent of R_ZQ / 4.
    """
    temperatures = set(main["pu"])
    if any(set(points) != temperatures for points in (replica["pu"], replica["pd"], main["pd"])):
        raise ValueError("replica and main conductance points must share their temperatures")
    target = p.r_zq / MAIN_PER_REPLICA
    curve = []
    for temperature in temperature_grid(main["pu"], steps):
        # Search at this temperature, then drive the main legs with the new codes
        found = search(replace(p, g_sub=conductance_at(temperature, replica["pu"]),
                               g_sub_pd=conductance_at(temperature, replica["pd"])))
        error_pu = impedance(found.code_pu, conductance_at(temperature, main["pu"])) / target - 1.0
        error_pd = impedance(found.code_pd, conductance_at(temperature, main["pd"])) / target - 1.0
        curve.append((temperature, found.code_pu, found.code_pd, error_pu * 100.0, error_pd * 100.0))
    worst = {"pu": max(abs(row[3]) for row in curve), "pd": max(abs(row[4]) for row in curve)}
    return curve, worst
