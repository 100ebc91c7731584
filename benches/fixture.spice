* Ilirez bench fixture

.include ../spice/ilirez_core.spice
.include ../build/line/ilirez_line.spice
.include ../spice/divider_load.spice

* supply, and the reference current with its source resistance
.param ibias_ref=100u
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref vdd ibias {ibias_ref}
rref vdd ibias 1meg

* core and divider input; the divider has its own supply source, so the
* supply power is that of the core, buffer and bias alone. Each bench
* attaches the line.
xdut vdd 0 ibias en b3 b2 b1 b0 vtune tank_p tank_n out_p out_n ilirez_core
xdiv out_p out_n vdd_load 0 divider_load

* band code and tune voltage; benches move them with alterparam
.param code=8 tune=0.8
vb3 b3_drive 0 {vdd*floor(code/8)}
vb2 b2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
vtune tune_drive 0 {tune}

* control inputs through their drivers
ren en_drive en 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
rtune tune_drive vtune 1k

* Start the varactor nodes at their bias: the section gates near vref, and w3 at
* vtune for codes 8 to 15 (b3 high ties it to vtune) or at vdd below. From an
* all-zero guess, Newton's first steps can take the kit varactor's cosh() out
* of range.
.nodeset v(xdut.xvar.gp_lo)=1.1 v(xdut.xvar.gn_lo)=1.1 v(xdut.xvar.gp_hi)=1.1 v(xdut.xvar.gn_hi)=1.1
.nodeset v(xdut.vref)=1.1
.nodeset v(xdut.xvar.w3)={code >= 8 ? tune : vdd}
* Start the bias chain near its operating point too: the diode (ibias and the
* gate line ng), the PMOS mirror (pbias), RREF (vrr) with the follower's
* filtered gate (vrf), and the buffer mirror (nb). At -40 C on the ff models,
* with every one of these nodes in weak inversion at the start, source stepping
* took vref to kilovolts, and the varactor gates with it, out of the range of
* the kit varactor's cosh(); started here, every code converges.
.nodeset v(ibias)=0.7 v(xdut.xtail.ng)=0.7 v(xdut.xtail.pbias)={vdd-0.77}
.nodeset v(xdut.xtail.vrr)=0.52 v(xdut.xtail.vrf)=0.52 v(xdut.xtail.nb)=0.73
