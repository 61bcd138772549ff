* ----------------------------------------------------------------------------
* supplies.inc    Supply, bench bias and IF load of every testbench
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vrt vss_rf 0 0

* bench current, 20 uA with its source impedance
ib 0 ibias 20u
rib ibias 0 1meg
cib ibias 0 0.5p

* complex IF filter input
cifp ifp 0 1p
cifn ifn 0 1p
