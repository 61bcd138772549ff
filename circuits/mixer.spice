* ----------------------------------------------------------------------------
* mixer.spice    Mixer with the common-mode loop closed
* ----------------------------------------------------------------------------
.include mixer_core.spice

.subckt mixer rfp rfn lop lon ifp ifn en ibias vdd vss vss_rf
xcore rfp rfn lop lon ifp ifn en ibias cm cm vdd vss vss_rf mixer_core
.ends mixer
