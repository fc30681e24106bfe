# ------------------------------------------------------------------------------
# channel.py   telegrapher model of the coupled read channel
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from model.spice_params import read_params

CHANNEL_DIR = Path(__file__).resolve().parent.parent / "channel"

KEYS = {
    "stripline": ("strip_l", "strip_lm", "strip_cg", "strip_cm", "strip_rdc", "strip_rs",
                  "strip_tand", "strip_long_len", "strip_short_len"),
    "package":   ("pkg_l", "pkg_lm", "pkg_cg", "pkg_cm", "pkg_rdc", "pkg_rs", "pkg_tand",
                  "pkg_len"),
    "ball":      ("ball_l", "ball_r", "ball_c"),
    "bench":     ("bench_drv_r", "bench_pad_c", "bench_term_r", "bench_edge", "bench_clk_r",
                  "bench_zq_r"),
    "branches":  ("skin_f1", "skin_f2", "skin_f3", "skin_a1", "skin_a2", "skin_a3",
                  "diel_f1", "diel_f2", "diel_b1", "diel_b2", "diel_c0"),
}

CHANNELS = ("long", "short")
LOSS_FREQ = 7e9
VICTIM = 1


def load(folder=CHANNEL_DIR):
    """Every channel parameter, read strictly from the corner-free .param files."""
    params = {}
    for name, keys in KEYS.items():
        params.update(read_params(Path(folder) / f"{name}.param", keys=keys, corner=None))
    return params


# ------------------------------------------------------------------------------
# Line matrices
# ------------------------------------------------------------------------------

def coupled_matrix(self_value, mutual):
    """3 x 3 matrix of a victim between two aggressors, neighbours coupled only."""
    return np.array([[self_value, mutual, 0.0],
                     [mutual, self_value, mutual],
                     [0.0, mutual, self_value]])


def line_zy(f, p, prefix, z_scale=1.0):
    """Series Z and shunt Y per metre at each frequency, shape (n, 3, 3).

    R(f) = Rdc + Rs*sqrt(f) with the skin effect's equal internal reactance, and
    G(f) = 2*pi*f*Cg*tan(delta) on the ground capacitance. Mutual capacitance is
    lossless, as in the ladder. z_scale moves L and C, so the impedance changes
    at constant delay and loss resistance.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    inductance = coupled_matrix(p[f"{prefix}_l"], p[f"{prefix}_lm"]) * z_scale
    cg, cm = p[f"{prefix}_cg"] / z_scale, p[f"{prefix}_cm"] / z_scale
    maxwell = np.array([[cg + cm, -cm, 0.0],
                        [-cm, cg + 2 * cm, -cm],
                        [0.0, -cm, cg + cm]])
    skin = p[f"{prefix}_rdc"] + (1 + 1j) * p[f"{prefix}_rs"] * np.sqrt(f)
    eye3 = np.eye(3)
    z = skin[:, None, None] * eye3 + 1j * omega[:, None, None] * inductance
    y = (1j * omega[:, None, None] * maxwell
         + (omega * cg * p[f"{prefix}_tand"])[:, None, None] * eye3)
    return z, y


def line_chain(z, y, length):
    """Chain matrix [V(l); I(l)] = T [V(0); I(0)] of a coupled line, from its modes."""
    zy = z @ y
    lam, vec = np.linalg.eig(zy)
    gamma = np.sqrt(lam)
    gl = gamma * length
    cosh = np.cosh(gl)
    small = np.abs(gl) < 1e-9
    sinhc = np.where(small, length, np.sinh(gl) / np.where(small, 1.0, gamma))
    inverse = np.linalg.inv(vec)
    c_zy = vec @ (cosh[..., None] * inverse)
    s_zy = vec @ (sinhc[..., None] * inverse)
    t11 = c_zy
    t12 = -s_zy @ z
    t21 = -y @ s_zy
    t22 = np.linalg.solve(z, c_zy @ z)
    return np.concatenate([np.concatenate([t11, t12], axis=2),
                           np.concatenate([t21, t22], axis=2)], axis=1)


def ball_chain(f, p):
    """Three uncoupled pi sections (C/2, R + jwL, C/2)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    n = len(f)
    eye3 = np.eye(3)
    zero = np.zeros((n, 3, 3), dtype=complex)
    unit = np.broadcast_to(eye3, (n, 3, 3)).astype(complex)
    shunt_y = (1j * omega * p["ball_c"] / 2)[:, None, None] * eye3
    series_z = (p["ball_r"] + 1j * omega * p["ball_l"])[:, None, None] * eye3
    shunt = np.block([[unit, zero], [-shunt_y, unit]])
    series = np.block([[unit, -series_z], [zero, unit]])
    return shunt @ series @ shunt


# ------------------------------------------------------------------------------
# Channel with its terminations
# ------------------------------------------------------------------------------

class Channel:
    """One channel top between the DRAM drivers and the controller pads.

    Every conductor has a driver at the DRAM end (drive_r Thevenin and pad_c) and
    pad_c plus term_r to VDDQ at the controller end. Scales and overrides are for
    the L27 array. The default is the nominal channel of the .param files.
    """

    def __init__(self, name="long", params=None, strip_scale=1.0, pkg_scale=1.0,
                 drive_r=None, term_r=None, pad_c=None, victim_term_r=None, victim_pad_c=None):
        if name not in CHANNELS:
            raise ValueError(f"unknown channel {name!r}")
        self.name = name
        self.p = load() if params is None else params
        self.strip_len = self.p[f"strip_{name}_len"]
        self.strip_scale = strip_scale
        self.pkg_scale = pkg_scale
        self.drive_r = self.p["bench_drv_r"] if drive_r is None else drive_r
        self.term_r = self.p["bench_term_r"] if term_r is None else term_r
        self.pad_c = self.p["bench_pad_c"] if pad_c is None else pad_c

        # the victim's controller end is the IP's own rx_term and pad_esd
        self.victim_term_r = self.term_r if victim_term_r is None else victim_term_r
        self.victim_pad_c = self.pad_c if victim_pad_c is None else victim_pad_c
        for name_, value in (("drive_r", self.drive_r), ("term_r", self.term_r),
                             ("victim_term_r", self.victim_term_r)):
            if not value > 0:
                raise ValueError(f"{name_} must be positive, not {value!r}")

    def chain(self, f):
        """6 x 6 chain matrix from the DRAM end to the controller end."""
        strip = line_chain(*line_zy(f, self.p, "strip", self.strip_scale), self.strip_len)
        package = line_chain(*line_zy(f, self.p, "pkg", self.pkg_scale), self.p["pkg_len"])
        return package @ ball_chain(f, self.p) @ strip

    def voltages(self, f, source):
        """Controller-end and DRAM-end voltages for DRAM source voltages 'source'.

        source is one vector of three driver voltages, or an (m, 3) array of m
        cases solved on one chain; the results then carry a case axis last.
        """
        f = np.atleast_1d(np.asarray(f, dtype=float))
        omega = 2 * np.pi * f
        t = self.chain(f)
        t11, t12, t21, t22 = t[:, :3, :3], t[:, :3, 3:], t[:, 3:, :3], t[:, 3:, 3:]
        eye3 = np.eye(3)
        y_source = (1 / self.drive_r + 1j * omega * self.pad_c)[:, None, None] * eye3
        load_g = np.array([1 / self.term_r, 1 / self.victim_term_r, 1 / self.term_r])
        load_c = np.array([self.pad_c, self.victim_pad_c, self.pad_c])
        y_load = np.zeros((len(f), 3, 3), dtype=complex)
        y_load[:, range(3), range(3)] = load_g + 1j * omega[:, None] * load_c
        source = np.asarray(source, dtype=complex)
        cases = source.reshape(-1, 3).T / self.drive_r
        current = np.broadcast_to(cases, (len(f),) + cases.shape)

        # near-end voltage from I(0) = Is - Ys V(0) and I(l) = YL V(l)
        system = y_load @ t11 - y_load @ t12 @ y_source - t21 + t22 @ y_source
        near = np.linalg.solve(system, (t22 - y_load @ t12) @ current)
        far = t11 @ near + t12 @ (current - y_source @ near)
        if source.ndim == 1:
            return far[..., 0], near[..., 0]
        return far, near

    def transfer(self, f):
        """(through, fext) of the victim from one chain, as through() and fext() give."""
        far, _ = self.voltages(f, [[0, 1, 0], [1, 0, 0]])
        return far[:, VICTIM, 0], far[:, VICTIM, 1]

    def through(self, f):
        """V(ctrl)/V(data) of the victim."""
        far, _ = self.voltages(f, [0, 1, 0])
        return far[:, VICTIM]

    def fext(self, f):
        """V(ctrl) of the victim per volt at aggressor 1's driver (far-end crosstalk)."""
        far, _ = self.voltages(f, [1, 0, 0])
        return far[:, VICTIM]

    def next(self, f):
        """V(dram) of the victim per volt at aggressor 1's driver (near-end crosstalk)."""
        _, near = self.voltages(f, [1, 0, 0])
        return near[:, VICTIM]

    def loss_db(self, f=LOSS_FREQ):
        """Insertion loss: |V(ctrl)/V(data)| at f relative to its DC value, in dB."""
        h = self.through([0.0, f])
        return -20 * np.log10(abs(h[1]) / abs(h[0]))

    def pulse(self, ui, edge, dt=0.25e-12, window=8e-9, start=0.0, crosstalk=False,
              f_max=100e9):
        """Response at the controller to a 1 V pulse at the driver's data node.

        The pulse starts to rise at 'start' and is 'ui' wide at half height with
        linear edges of 'edge' (0 to 100 %). Returns (t, v).
        """
        n = int(round(window / dt))
        f = np.fft.rfftfreq(n, dt)
        spectrum = (ui * np.sinc(f * ui) * np.sinc(f * edge)
                    * np.exp(-2j * np.pi * f * (start + edge / 2 + ui / 2)))

        # Stop at f_max because cosh of the line overflows in the terahertz range.
        # The pulse holds under 1e-4 of its energy above 100 GHz.
        band = f <= f_max
        h = np.zeros_like(spectrum)
        h[band] = self.fext(f[band]) if crosstalk else self.through(f[band])
        v = np.fft.irfft(h * spectrum / dt, n)
        return np.arange(n) * dt, v
