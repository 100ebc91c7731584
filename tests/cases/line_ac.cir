* AC check of the ilirez_line subcircuit: 1 A into tank_p, tank_n grounded,
* so v(tank_p) is the input impedance. The test fills in @LINE@ and @FREQ@.
.include "@LINE@"
X1 tank_p 0 ilirez_line
I1 0 tank_p DC 0 AC 1
.control
set num_threads=1
ac lin 1 @FREQ@ @FREQ@
let zre = real(v(tank_p))
let zim = imag(v(tank_p))
echo "zin_re $&zre"
echo "zin_im $&zim"
quit
.endc
.end
