* ----------------------------------------------------------------------------
* mixer_iq.spice    I/Q pair of mixers on a quadrature LO
* ----------------------------------------------------------------------------
.include mixer.spice

* RF pins, EN and supplies shared; LO, IF and bench current per path
.subckt mixer_iq rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q
+ vdd vss vss_rf
xi rfp rfn loip loin ifip ifin en ibias_i vdd vss vss_rf mixer
xq rfp rfn loqp loqn ifqp ifqn en ibias_q vdd vss vss_rf mixer
.ends mixer_iq
