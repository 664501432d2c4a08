"""Two-port equations of the model."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def celsius_to_kelvin(temperature):
    """Return a temperature in kelvin."""
    return temperature + 273.15


class TwoPort:
    """A noisy two-port as its chain matrix A and its chain noise correlation C, both (N, 2, 2).

    The noise is a voltage v in series and a current i in shunt at the input, and
    C = E{[v, i]^T [v, i]^*} in V^2/Hz, A V/Hz and A^2/Hz, one-sided (4kT per ohm).
    """

    def __init__(self, frequency, chain, correlation):
        self.frequency = np.asarray(frequency, dtype=float)
        self.chain = np.asarray(chain, dtype=complex)
        self.correlation = np.asarray(correlation, dtype=complex)
        count = len(self.frequency)
        if self.chain.shape != (count, 2, 2) or self.correlation.shape != (count, 2, 2):
            raise ValueError(f"a two-port at {count} frequencies needs (N, 2, 2) matrices, not {self.chain.shape} and {self.correlation.shape}")

    def __rshift__(self, following):
        """Return this two-port followed by another: A = A1 A2, C = C1 + A1 C2 A1^H."""
        if not np.allclose(self.frequency, following.frequency, rtol=1e-12, atol=0):
            raise ValueError("two-ports at different frequencies cannot be cascaded")
        chain = self.chain @ following.chain
        correlation = self.correlation + self.chain @ following.correlation @ hermitian(self.chain)
        return TwoPort(self.frequency, chain, correlation)


def hermitian(matrices):
    """Return the conjugate transpose of each matrix."""
    return np.conj(np.swapaxes(matrices, -1, -2))


def stack(a11, a12, a21, a22):
    """Return (N, 2, 2) matrices from four arrays."""
    return np.stack([np.stack([a11, a12], axis=-1), np.stack([a21, a22], axis=-1)], axis=-2)


def series(frequency, impedance, temperature):
    """Return a series impedance Z at a physical temperature: A = [[1, Z], [0, 1]], v^2 = 4kT Re Z."""
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), np.shape(frequency))
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    thermal = 4 * BOLTZMANN * celsius_to_kelvin(temperature) * impedance.real
    return TwoPort(frequency, stack(one, impedance, zero, one), stack(thermal + 0j, zero, zero, zero))


def shunt(frequency, admittance, current_noise):
    """Return a shunt admittance Y with its noise current density: A = [[1, 0], [Y, 1]], i^2 = Cy."""
    admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), np.shape(frequency))
    current_noise = np.broadcast_to(np.asarray(current_noise, dtype=complex), np.shape(frequency))
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return TwoPort(frequency, stack(one, zero, admittance, one), stack(zero, zero, zero, current_noise))


def from_admittance(frequency, admittance, current_correlation):
    """Return a two-port from its Y matrix and its short-circuit noise current correlation Cy.

    A = -1/Y21 [[Y22, 1], [det Y, Y11]], and C = T Cy T^H with T = [[0, A12], [1, A22]].
    """
    y11, y12, y21, y22 = admittance[:, 0, 0], admittance[:, 0, 1], admittance[:, 1, 0], admittance[:, 1, 1]
    determinant = y11 * y22 - y12 * y21
    chain = stack(-y22 / y21, -1 / y21, -determinant / y21, -y11 / y21)
    one, zero = np.ones_like(y11), np.zeros_like(y11)
    transform = stack(zero, chain[:, 0, 1], one, chain[:, 1, 1])
    return TwoPort(frequency, chain, transform @ current_correlation @ hermitian(transform))


def from_noise_parameters(frequency, s_matrix, nf_min_db, rn, y_opt, z0=50.0):
    """Return a two-port from S and its noise parameters Fmin, Rn and Yopt.

    C = 4kT0 [[Rn, (Fmin - 1)/2 - Rn Yopt*], [(Fmin - 1)/2 - Rn Yopt, Rn |Yopt|^2]].
    """
    f_min = 10 ** (np.asarray(nf_min_db, dtype=float) / 10)
    rn = np.broadcast_to(np.asarray(rn, dtype=complex), np.shape(frequency))
    y_opt = np.broadcast_to(np.asarray(y_opt, dtype=complex), np.shape(frequency))
    cross = (f_min - 1) / 2
    correlation = 4 * BOLTZMANN * T0 * stack(rn, cross - rn * np.conj(y_opt), cross - rn * y_opt, rn * abs(y_opt) ** 2)
    return TwoPort(frequency, chain_from_s(s_matrix, z0), correlation)


def chain_from_s(s_matrix, z0=50.0):
    """Return the chain matrix of an S matrix in a real reference impedance z0."""
    s11, s12, s21, s22 = s_matrix[:, 0, 0], s_matrix[:, 0, 1], s_matrix[:, 1, 0], s_matrix[:, 1, 1]
    return stack(
        ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21),
        z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21),
        ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0),
        ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21),
    )


def s_from_chain(chain, z0=50.0):
    """Return the S matrix of a chain matrix in a real reference impedance z0."""
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return stack(
        (a + b / z0 - c * z0 - d) / denominator,
        2 * (a * d - b * c) / denominator,
        2 / denominator,
        (-a + b / z0 - c * z0 + d) / denominator,
    )


def noise_factor(two_port, source_impedance=50.0):
    """Return F = 1 + E|v + Zs i|^2 / (4kT0 Re Zs) for a source of impedance Zs at T0."""
    source = np.broadcast_to(np.asarray(source_impedance, dtype=complex), np.shape(two_port.frequency))
    weight = np.stack([np.ones_like(source), source], axis=-1)
    excess = np.einsum("ni,nij,nj->n", weight, two_port.correlation, np.conj(weight)).real
    return 1 + excess / (4 * BOLTZMANN * T0 * source.real)


def noise_parameters(two_port):
    """Return Fmin, Rn and Yopt of a two-port, from C = 4kT0 [[Rn, Rn Yc*], [Rn Yc, Gu + Rn |Yc|^2]]."""
    scale = 4 * BOLTZMANN * T0
    rn = two_port.correlation[:, 0, 0].real / scale
    y_correlation = two_port.correlation[:, 1, 0] / scale / rn
    g_uncorrelated = two_port.correlation[:, 1, 1].real / scale - rn * abs(y_correlation) ** 2
    g_opt = np.sqrt(g_uncorrelated / rn + y_correlation.real**2)
    y_opt = g_opt - 1j * y_correlation.imag
    f_min = 1 + 2 * rn * (y_correlation.real + g_opt)
    return f_min, rn, y_opt


def input_impedance(two_port, load_impedance=50.0):
    """Return the input impedance with a load: (A ZL + B) / (C ZL + D)."""
    a, b, c, d = (two_port.chain[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    return (a * load_impedance + b) / (c * load_impedance + d)


def db(ratio):
    """Return 20 log10 of a magnitude."""
    return 20 * np.log10(abs(ratio))
