* sampler DAC weights: each drive plate alone, read as charge into its whole summing node
.param vdd=1.2
.param vcm={vdd/2}

* supplies, and both clocks low for hold
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Vphi1 phi1 0 0
Vphi1e phi1e 0 0

* inputs and in-side plates at vcm
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vxp xp vcm 0
Vxn xn vcm 0

* sense sources on every plate that joins a summing node in transfer
Vsump sump vcm 0
Vb1p b1p vcm 0
Vc1p c1p vcm 0
Vsumn sumn vcm 0
Vb1n b1n vcm 0
Vc1n c1n vcm 0

* drives at their DC level, each given an AC volt of its own below
Vdacp0 dacp0 0 dc {vcm} ac 0
Vdacp1 dacp1 0 dc {vcm} ac 0
Vdacp2 dacp2 0 dc {vcm} ac 0
Vdacp3 dacp3 0 dc {vcm} ac 0
Vdacp4 dacp4 0 dc {vcm} ac 0
Vdacp5 dacp5 0 dc {vcm} ac 0
Vdacp6 dacp6 0 dc {vcm} ac 0
Vdacp7 dacp7 0 dc {vcm} ac 0
Vdacn0 dacn0 0 dc {vcm} ac 0
Vdacn1 dacn1 0 dc {vcm} ac 0
Vdacn2 dacn2 0 dc {vcm} ac 0
Vdacn3 dacn3 0 dc {vcm} ac 0
Vdacn4 dacn4 0 dc {vcm} ac 0
Vdacn5 dacn5 0 dc {vcm} ac 0
Vdacn6 dacn6 0 dc {vcm} ac 0
Vdacn7 dacn7 0 dc {vcm} ac 0

Xdut inp inn xp xn b1p b1n c1p c1n
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
+ sump sumn vcm phi1 phi1e vdd vss sampler

.control
* Print charges in aF, so that echo's six digits resolve 0.1 aF of a 25 fF unit.
* Read only the imaginary part of each sense current as charge, because the real part is conductance.
foreach unit dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7
  alter v$unit acmag = 1
  ac lin 1 1e6 1e6
  let scale = 1e18 / (2 * pi * real(frequency))
  let own = scale * imag(i(vsump))
  let weight = scale * imag(i(vsump) + i(vb1p) + i(vc1p) - i(vsumn) - i(vb1n) - i(vc1n))
  echo weight_af_$unit = $&weight
  echo own_af_$unit = $&own
  alter v$unit acmag = 0
end
foreach unit dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
  alter v$unit acmag = 1
  ac lin 1 1e6 1e6
  let scale = 1e18 / (2 * pi * real(frequency))
  let own = scale * imag(i(vsumn))
  let weight = scale * imag(i(vsumn) + i(vb1n) + i(vc1n) - i(vsump) - i(vb1p) - i(vc1p))
  echo weight_af_$unit = $&weight
  echo own_af_$unit = $&own
  alter v$unit acmag = 0
end
.endc
.end
