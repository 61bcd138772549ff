* ----------------------------------------------------------------------------
* iq_drive.inc    RF and quadrature LO of the I/Q pair, 50 ohm per side
* ----------------------------------------------------------------------------

* RF, floating
vrf rfa rfb dc 0 sin(0 {arf} {frf})
rrfp rfa rfp 50
rrfn rfb rfn 50

* I LO, and the Q LO 90 degrees ahead of it. Each starts 45 degrees from
* zero, so both quads leave the operating point equally steered
* and the two IF common modes settle alike.
vloi loia loib dc 0 sin(0 {alo} {flo} 0 0 -45)
rloip loia loip 50
rloin loib loin 50
* lo_q_ratio sets the Q LO's amplitude against the I LO's for the LO
* imbalance runs of make iq
.param lo_q_ratio=1
vloq loqa loqb dc 0 sin(0 {alo*lo_q_ratio} {flo} 0 0 45)
rloqp loqa loqp 50
rloqn loqb loqn 50
