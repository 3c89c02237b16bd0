"""Hand sizing of the sampler as code, checked against ngspice."""
