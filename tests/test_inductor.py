"""Known answers for the lumped inductor model (ip/inductor.sp; design review R-11): its Q
and inductance at 4 GHz and its DC resistance, read from its own impedance in ngspice at
four shares kdc of the 4 GHz loss at DC."""

from __future__ import annotations

import numpy as np
import pytest

from conftest import ROOT
from pomna.raw import read_plot

CASES = [("z1", 5.9e-9, 0.25), ("z2", 13.3e-9, 0.3), ("z3", 2.6e-9, 0.5),
         ("z4", 5.9e-9, 1.0)]
W0 = 2 * np.pi * 4e9


@pytest.fixture(scope="module")
def run(deck_run):
    return deck_run("inductor.sp", f'.include "{ROOT / "ip" / "inductor.sp"}"\n')


@pytest.mark.parametrize("node, lval, kdc", CASES)
def test_q_and_inductance_at_4ghz(run, node, lval, kdc):
    plot = read_plot(run / "inductor_ac.raw", "AC Analysis")
    f = np.real(plot.vec("frequency"))
    i4 = int(np.argmin(abs(f - 4e9)))
    assert f[i4] == pytest.approx(4e9)
    z = plot.vec(node)[i4]                  # 1 A in: V is Z
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-5)
    assert z.imag / W0 == pytest.approx(lval, rel=1e-5)


@pytest.mark.parametrize("node, lval, kdc", CASES)
def test_dc_resistance(run, node, lval, kdc):
    plot = read_plot(run / "inductor_dc.raw", "Operating Point")
    r_dc = float(np.real(plot.vec(node)[0]))
    assert r_dc == pytest.approx(kdc * W0 * lval / 10.0, rel=1e-6)


def test_the_loss_above_dc_grows_with_frequency(run):
    # at kdc = 0.25 the real part rises from 3 to 5 GHz (the parallel branch's loss);
    # at kdc = 1.0 it stays the DC resistance, the old series model
    plot = read_plot(run / "inductor_ac.raw", "AC Analysis")
    low = np.real(plot.vec("z1"))
    assert low[0] < low[1] < low[2]
    full = np.real(plot.vec("z4"))
    np.testing.assert_allclose(full, 0.1 * W0 * 5.9e-9, rtol=1e-5)
