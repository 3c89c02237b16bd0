* DAC unit weights with one drive coupled into b1p, read two ways
* Study deck for the second review's case: ideal capacitors, no kit devices.

* each unit: 25 fF from its drive to sump, sense sources hold the summing plates at ground
.subckt dac_unit drive sump b1p c1p cunit=25f
C1 drive sump {cunit}
.ends

Vd0 d0 0 dc 0 ac 1
Vd1 d1 0 dc 0 ac 1
Vd2 d2 0 dc 0 ac 1
Vd3 d3 0 dc 0 ac 1
Vd4 d4 0 dc 0 ac 1
Vd5 d5 0 dc 0 ac 1
Vd6 d6 0 dc 0 ac 1
Vd7 d7 0 dc 0 ac 1

* sump, b1p and c1p of each unit are sensed apart, so each unit's charge can be read
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vb0 b0 0 0
Vc0 c0 0 0

X0 d0 s0 b0 c0 dac_unit
X1 d1 s1 0 0 dac_unit
X2 d2 s2 0 0 dac_unit
X3 d3 s3 0 0 dac_unit
X4 d4 s4 0 0 dac_unit
X5 d5 s5 0 0 dac_unit
X6 d6 s6 0 0 dac_unit
X7 d7 s7 0 0 dac_unit

* the met4 drive of dacp0 crossing a b1p strap
Cx d0 b0 50a

.control
ac lin 1 1meg 1meg
let w_own = vector(8)
let w_node = vector(8)
let k = 0
foreach n 0 1 2 3 4 5 6 7
  let w_own[k] = mag(i(vs$n))
  let w_node[k] = mag(i(vs$n))
  let k = k + 1
end
let w_node[0] = mag(i(vs0) + i(vb0) + i(vc0))
let own_error = 100 * (w_own[0] / mean(w_own) - 1)
let node_error = 100 * (w_node[0] / mean(w_node) - 1)
echo own_plate_error_pct = $&own_error
echo summing_node_error_pct = $&node_error
.endc
.end
