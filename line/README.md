# line: tapered shorted line of the Ilirez tank

`taper.tcl` writes `ilirez_line`, the inductive part of the tank: a shorted
differential line, the capacitor-loaded tapered half-resonator of
"60 GHz Tapered Transmission Line Resonators" (C. Marcu and A. M. Niknejad,
UC Berkeley technical report, 2008), section 2.3.3, carried down to
2.44 GHz. A quarter wave is about 15 mm there, so the line keeps only its
inductive end, 25 degrees or less; the MIM load capacitor, varactor, bank and
transistors supply the rest of the tank capacitance.

    tclsh line/taper.tcl -out build/line/ilirez_line.spice
    tclsh line/taper.tcl -help
    tclsh tests/line.test

The subcircuit is a bench model: fixed ideal R, L, C elements (the shunt
conductance is a resistor), the same at every corner and temperature.

## Model

The line is described in the phase domain (report, section 2.2): theta runs
from 0 at the short to the total length at the tank end, and per radian of
phase L = Z0/w and C = 1/(w Z0), w = 2 pi f. Z0 is exponential in theta
between `-z0_short` and `-z0_open`.

Geometry follows the tapering principle of section 2.1: wide conductors with
a wide gap at the short, where the current peaks; narrow conductors with a
tight gap at the tank end, where the voltage peaks. Across the taper the
conductor width goes as 1/Z0, so Z0 is low at the short and high at the
tank end. The loss model follows that geometry:

- series: conductor loss per unit length goes as 1/width, and with one
  dielectric the length per radian is fixed, so R = k Z0 per radian;
- shunt: the loss follows the capacitance, G = k rho w C = k rho / Z0 per
  radian (`-shunt_ratio` is rho).

k is the loss scale (1/k is the Q of the conductor alone). Every series
impedance scales with Z0 and every shunt admittance with 1/Z0, so Q does not
depend on the Z0 scale: the script solves k by bisection for the target Q,
then scales Z0 by one factor for the target inductance, both on the exact
input impedance of the ladder it writes.

Why Z0 rises toward the tank: the optimum full resonator of section 2.3.3
has a low Z0 at its open end because there the line itself must store the
electric energy. Here the line is only the inductor; electric energy and
shunt loss near the tank end work against its Q (Q from stored and
dissipated energy, section 2.2), so a high Z0 there is the better choice
under this loss model, and a taper the other way round loses Q against the
uniform line. No profile beats 1/k, the conductor Q: the taper wins back at
most the dispersion and shunt losses of the uniform line, a few per cent at
25 degrees.

## Figures

Printed as `name = value`, SI units except the inductance in nH:

| name | meaning |
| --- | --- |
| line_inductance_nh | Im(Zin)/w at the fit frequency |
| line_q | Im(Zin)/Re(Zin) at the fit frequency |
| uniform_q | Q of a uniform line of the same length, inductance, loss model and loss scale |
| uniform_q_ratio | 2/(1 + 2 theta/sin(2 theta)), the Q of a uniform shorted line over its conductor Q 1/k, series loss only |
| slope_factor | reactance-slope factor (w/X) dX/dw of the written ladder at the fit frequency |
| uniform_slope_factor | 2 theta/sin(2 theta), the same factor for a uniform lossless shorted line |
| theta_deg | total electrical length |
| z0_short_ohm, z0_open_ohm | fitted Z0 at the short and at the tank end |
| z0_uniform_ohm | Z0 of the uniform line |
| loss_scale | k |
| sections | ladder sections |

A lumped inductor has a slope factor of exactly 1. The line's is higher
because it stores electric energy as well, and against a lumped inductor of
the same inductance it scales the fine-tuning range by 2/(1 + slope_factor),
exactly for a lossless line and to about 1/Q^2 for a lossy one.
slope_factor is taken from the exact input impedance of the ladder by a
central difference over 1e-4 of the fit frequency either side. At 25
degrees a uniform line gives 1.139 and the default taper 1.069. For a uniform
line with series loss only, 2/(1 + slope factor) equals uniform_q_ratio,
because both reduce to (Wm - We)/Wm.

## Ladder

Each section is sampled at its midpoint; its series R and L are split half
on each conductor, its shunt C and G are split half to each end node (pi
sections), and both conductors end on one node, the short. The tests check
the ladder against Zc tanh(gamma l) for a uniform line and the written file
against an ngspice AC run.
