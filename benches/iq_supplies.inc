* ----------------------------------------------------------------------------
* iq_supplies.inc    Supply, bench bias and IF loads of the I/Q pair
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vrt vss_rf 0 0

* bench currents, 20 uA each with its source impedance
ibi 0 ibias_i 20u
ribi ibias_i 0 1meg
cibi ibias_i 0 0.5p
ibq 0 ibias_q 20u
ribq ibias_q 0 1meg
cibq ibias_q 0 0.5p

* complex IF filter inputs
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
