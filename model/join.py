"""Package network of the blocks."""

import numpy as np

from model.network import BOLTZMANN, celsius_to_kelvin, hermitian


class Block:
    """A noisy multiport whose ports are its nodes, each against board ground.

    Its admittance Y and its short-circuit noise current correlation Cy = E{i i^H} are (N, P, P),
    one-sided in A^2/Hz as ngspice's `sp ... 1` gives them, so a passive block at T has
    Cy = 2kT (Y + Y^H), which is 4kT Re Y for a reciprocal one (Bosma's theorem).
    """

    def __init__(self, name, nodes, admittance, correlation):
        self.name = name
        self.nodes = list(nodes)
        self.admittance = np.asarray(admittance, dtype=complex)
        self.correlation = np.asarray(correlation, dtype=complex)
        size = len(self.nodes)
        if len(set(self.nodes)) != size:
            raise ValueError(f"the block {name} names a node twice: {', '.join(self.nodes)}")
        for label, values in (("Y", self.admittance), ("Cy", self.correlation)):
            if values.ndim != 3 or values.shape[1:] != (size, size):
                raise ValueError(f"the block {name} has {size} nodes, so its {label} must be (N, {size}, {size}), not {values.shape}")


def thermal_correlation(admittance, temperature):
    """Return Bosma's Cy = 2kT (Y + Y^H) of a passive multiport at a physical temperature."""
    return 2 * BOLTZMANN * celsius_to_kelvin(temperature) * (admittance + hermitian(admittance))


def nodal(blocks):
    """Return the nodes, the nodal admittance and the nodal noise correlation of the blocks together.

    Every block's ports share board ground, so joining them at a node adds their Y there, and
    the blocks' noise sources are independent, so their Cy add likewise.
    """
    nodes = sorted({node for block in blocks for node in block.nodes})
    count = len(blocks[0].admittance)
    admittance = np.zeros((count, len(nodes), len(nodes)), dtype=complex)
    correlation = np.zeros_like(admittance)
    for block in blocks:
        if len(block.admittance) != count:
            raise ValueError(f"the block {block.name} has {len(block.admittance)} frequencies, not {count}")
        # Stamp the block at its nodes
        where = np.array([nodes.index(node) for node in block.nodes])
        admittance[:, where[:, None], where[None, :]] += block.admittance
        correlation[:, where[:, None], where[None, :]] += block.correlation
    return nodes, admittance, correlation


def join(blocks, ports):
    """Return Y and Cy of the ports of the joined blocks, each port a (plus, minus) pair of nodes.

    A minus node of None is board ground. With the nodal impedance Zn = Yn^-1 and the ports'
    incidence M, the ports see Z = M^T Zn M and the open-circuit noise Cz = M^T Zn Cn Zn^H M,
    so Y = Z^-1 and Cy = Y Cz Y^H. Every node that is not a port terminal is left floating.
    """
    nodes, admittance, correlation = nodal(blocks)
    incidence = np.zeros((len(nodes), len(ports)))
    for column, (plus, minus) in enumerate(ports):
        for node, sign in ((plus, 1.0), (minus, -1.0)):
            if node is None:
                continue
            if node not in nodes:
                raise ValueError(f"the port node {node} is on none of the blocks {', '.join(block.name for block in blocks)}")
            incidence[nodes.index(node), column] = sign
    # Take the nodal impedance, which exists while every node reaches board ground
    impedance = np.linalg.inv(admittance)
    port_impedance = incidence.T @ impedance @ incidence
    open_noise = incidence.T @ impedance @ correlation @ hermitian(impedance) @ incidence
    # Return to the admittance form
    port_admittance = np.linalg.inv(port_impedance)
    return port_admittance, port_admittance @ open_noise @ hermitian(port_admittance)
