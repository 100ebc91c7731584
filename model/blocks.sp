* Ilirez model fit, line and varactor alone

* The core's operating point sets the blocks' bias, tank_cm and vref_value,
* in a .param line that the fit writes above this deck.
.param drive_amp=0.8 tune=0.8 varactor_b3=0
.csparam amp1={drive_amp1}
.csparam amp2={drive_amp2}
vdd vdd 0 {vdd}

* the line alone, for its admittance
.include line.spice
xline line_p line_n ilirez_line
iline line_n line_p dc 0 ac 1

* The varactor, driven differentially about the tank's common mode, with its
* tune and b3 inputs through the fixture's 1 kohm
xvaractor var_p var_n var_tune var_ref var_b3 vdd 0 ilirez_varactor
vvar_p var_p 0 dc {tank_cm} sin({tank_cm} {drive_amp/2} {drive_freq})
vvar_n var_n 0 dc {tank_cm} sin({tank_cm} {-drive_amp/2} {drive_freq})
vvar_tune tune_drive 0 {tune}
rvar_tune tune_drive var_tune 1k
vvar_ref var_ref 0 {vref_value}
vvar_b3 b3_drive 0 {varactor_b3*vdd}
rvar_b3 b3_drive var_b3 1k
.nodeset v(xvaractor.gp_lo)={vref_value} v(xvaractor.gn_lo)={vref_value}
.nodeset v(xvaractor.gp_hi)={vref_value} v(xvaractor.gn_hi)={vref_value}

.options trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* line susceptance and conductance across the band
save v(line_p) v(line_n)
ac lin 6 2.2e9 2.7e9
let y_line = 1/(v(line_p) - v(line_n))
let b_line = imag(y_line)
let g_line = real(y_line)
wrdata line_ac.txt b_line g_line
destroy all

* varactor at every tune step, both b3 states and both drive levels
foreach b3 0 1
  alterparam varactor_b3 = $b3
  foreach tune_value 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
    alterparam tune = $tune_value
    foreach level 1 2
      if $level = 1
        alterparam drive_amp = $&amp1
      else
        alterparam drive_amp = $&amp2
      end
      reset
      save v(var_p) v(var_n) i(vvar_p) i(vvar_n)
      * 100 ns: the gates' 10 kohm and 1.25 pF still drift 0.13% at 60 ns at ss_cold
      tran 20p 100n 70n 20p
      let vdrive = v(var_p) - v(var_n)
      let idrive = (i(vvar_n) - i(vvar_p))/2
      wrdata varactor_b{$b3}_t{$tune_value}_{$level}.dat vdrive idrive
      destroy all
    end
  end
  echo varactor b3 $b3 written
end
.endc
