* Ilirez model fit, bank alone

* The core's operating point sets the bank's bias, tank_cm, in a .param line
* that the fit writes above this deck. The varactor runs have their own deck,
* so that the bank does not ride along in each of them.
.param drive_amp=0.8 bank_bits=0
.csparam amp1={drive_amp1}
.csparam amp2={drive_amp2}
vdd vdd 0 {vdd}

* the bank, driven differentially about the tank's common mode, every bit at
* bank_bits through the fixture's 1 kohm
xbank bank_p bank_n bank_b bank_b bank_b bank_b vdd 0 ilirez_bank
vbank_p bank_p 0 dc {tank_cm} sin({tank_cm} {drive_amp/2} {drive_freq})
vbank_n bank_n 0 dc {tank_cm} sin({tank_cm} {-drive_amp/2} {drive_freq})
vbank_b bits_drive 0 {bank_bits*vdd}
rbank_b bits_drive bank_b 1k

.options trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bank with every bit off, then on, at both drive levels
foreach bits 0 1
  alterparam bank_bits = $bits
  foreach level 1 2
    if $level = 1
      alterparam drive_amp = $&amp1
    else
      alterparam drive_amp = $&amp2
    end
    reset
    save v(bank_p) v(bank_n) i(vbank_p) i(vbank_n)
    tran 20p 60n 30n 20p
    let vdrive = v(bank_p) - v(bank_n)
    let idrive = (i(vbank_n) - i(vbank_p))/2
    wrdata bank_{$bits}_{$level}.dat vdrive idrive
    destroy all
  end
  echo bank bits $bits written
end
.endc
