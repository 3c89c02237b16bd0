* DAC unit weights with one drive coupled into b1p, read two ways
* Study deck for the second review's case: ideal capacitors, no kit devices.

* eight 25 fF units, each drive on its own source and each common plate on its own sense source
Vd0 d0 0 dc 0 ac 1
Vd1 d1 0 dc 0 ac 1
Vd2 d2 0 dc 0 ac 1
Vd3 d3 0 dc 0 ac 1
Vd4 d4 0 dc 0 ac 1
Vd5 d5 0 dc 0 ac 1
Vd6 d6 0 dc 0 ac 1
Vd7 d7 0 dc 0 ac 1
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
C0 d0 s0 25f
C1 d1 s1 25f
C2 d2 s2 25f
C3 d3 s3 25f
C4 d4 s4 25f
C5 d5 s5 25f
C6 d6 s6 25f
C7 d7 s7 25f

* the met4 drive of dacp0 crossing a b1p strap, b1p sensed on the same summing node
Vb0 b0 0 0
Cx d0 b0 50a

.control
ac lin 1 1meg 1meg
let w = vector(8)
let k = 0
foreach n 0 1 2 3 4 5 6 7
  let w[k] = mag(i(vs$n))
  let k = k + 1
end
let own_error = 100 * (w[0] / mean(w) - 1)
let w[0] = mag(i(vs0) + i(vb0))
let node_error = 100 * (w[0] / mean(w) - 1)
echo own_plate_error_pct = $&own_error
echo summing_node_error_pct = $&node_error
.endc
.end
