* Ilirez model over every code and tune voltage

.param code=0 tune=0.8 vdd_value=1.8
vdd vdd 0 {vdd_value}
vtune vtune 0 {tune}
ven en 0 {vdd_value}
vb3 b3 0 {vdd_value*floor(code/8)}
vb2 b2 0 {vdd_value*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd_value*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd_value*(code-2*floor(code/2))}
nvco out_p out_n vtune b3 b2 b1 b0 en vdd 0 fmon amon ilirez_vco_fit
rload_p out_p 0 1meg
rload_n out_n 0 1meg
rfmon fmon 0 1meg
ramon amon 0 1meg

.control
set num_threads=1
echo "code tune freq amp" > model_table.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach tune_value 0.3 0.55 0.8 1.05 1.3
    alterparam code = $code
    alterparam tune = $tune_value
    reset
    op
    let freq = v(fmon)*1e9
    let amp = v(amon)
    echo "$code $tune_value $&freq $&amp" >> model_table.txt
    destroy all
  end
end
.endc
