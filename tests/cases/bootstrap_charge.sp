* bootstrap capacitor precharged to vdd, shared onto a lumped Cp
{header}
* bottom plate lifted to vin as the top plate meets the gate at 1 ns
Vin bottom 0 pwl(0 0 1n 0 1.1n {vin})
Vclock clock 0 pwl(0 0 1n 0 1.01n 1)
Sshare top gate clock 0 share
.model share sw vt=0.5 vh=0 ron=1 roff=1e15
Cp gate 0 {cp}
{devices}
.ic v(top)={vdd} v(gate)=0
.control
tran 1p 3n
meas tran gate_end find v(gate) at=3n
let gate_v = gate_end
echo gate_v = $&gate_v
.endc
.end
