* loop_poles: a linear amplifier with a known loop gain for the loop bench's measurement,
* no kit devices. VOUT = polarity * a0 * (VIN - FB) / ((1 + s/w1) (1 + s/w2) (1 + s/w3)),
* wk = twopi fk, with FB fed from VOUT through the injection source VX as in the bench:
* T = polarity * a0 / ((1 + s/w1) (1 + s/w2) (1 + s/w3)). The case supplies a0 f1 f2 f3 polarity.
.param rp=1k twopi=6.283185307179586
VIN vin 0 1.2
VX  fb vout dc 0 ac 1                  $ injection between VOUT and FB, as in the bench
G1  0 n1 vin fb {a0/rp}                $ input stage: a0 at DC into rp
R1  n1 0 {rp}
C1  n1 0 {1/(twopi*f1*rp)}             $ pole 1
E2  m2 0 n1 0 1
R2  m2 n2 {rp}
C2  n2 0 {1/(twopi*f2*rp)}             $ pole 2
E3  m3 0 n2 0 1
R3  m3 n3 {rp}
C3  n3 0 {1/(twopi*f3*rp)}             $ pole 3
E4  vout 0 n3 0 {polarity}             $ output: sign of the loop
