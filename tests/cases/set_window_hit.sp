set window hit run
.include HEADER
.include NETLIST
.include FIXTURE
vdd vdd 0 1.08
vref vref_src 0 {vref}
vpd pd_src 0 0
ven en_src 0 1.08
vstb stb_src 0 pwl(0 0 3.5e-09 0 3.6e-09 1.08)
vsmp smp_src 0 0
vinp inp_src 0 0.7412
vinn inn_src 0 0.7588
xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn comparator_fixture
ihit vdd xfix.x1.ln pwl(0.000000e+00 0.000000e+00 3.857508e-09 0.000000e+00 3.860008e-09 1.096937e-04 3.863133e-09 2.114694e-04 3.867039e-09 2.983949e-04 3.871922e-09 3.645670e-04 3.878026e-09 4.066625e-04 3.885655e-09 4.249504e-04 3.895192e-09 4.230492e-04 3.907113e-09 4.063169e-04 3.922014e-09 3.797328e-04 3.940640e-09 3.465916e-04 3.963923e-09 3.086052e-04 3.993027e-09 2.668220e-04 4.029407e-09 2.224462e-04 4.074882e-09 1.772058e-04 4.124882e-09 1.380080e-04 4.174882e-09 1.074807e-04 4.224882e-09 8.370608e-05 4.274882e-09 6.519036e-05 4.324882e-09 5.077030e-05 4.374882e-09 3.953995e-05 4.424882e-09 3.079375e-05 4.474882e-09 2.398219e-05 4.524882e-09 1.867735e-05 4.574882e-09 1.454594e-05 4.624882e-09 1.132839e-05 4.674882e-09 8.822556e-06 4.724882e-09 6.871014e-06 4.774882e-09 5.351151e-06 4.824882e-09 4.167480e-06 4.874882e-09 3.245637e-06 4.924882e-09 2.527705e-06 4.974882e-09 1.968578e-06 5.024882e-09 1.533130e-06 5.074882e-09 1.194003e-06 5.124882e-09 9.298906e-07 5.174882e-09 7.241995e-07 5.224882e-09 5.640071e-07 5.274882e-09 4.392492e-07 5.324882e-09 3.420876e-07 5.374882e-09 2.664181e-07 5.424882e-09 2.074866e-07 5.474882e-09 1.615908e-07 5.524882e-09 1.258470e-07 5.574882e-09 9.800974e-08 5.624882e-09 7.633007e-08 5.674882e-09 5.944591e-08 5.724882e-09 4.629653e-08 5.774882e-09 3.605577e-08 5.824882e-09 2.808026e-08 5.874882e-09 2.186893e-08 5.924882e-09 1.703154e-08 5.974882e-09 1.326418e-08 6.024882e-09 1.033015e-08 6.074882e-09 8.045130e-09 6.124882e-09 6.265553e-09 6.174882e-09 4.879618e-09 6.224882e-09 3.800250e-09 6.274882e-09 2.959638e-09 6.474882e-09 0.000000e+00)
.ic v(xfix.x1.qp)=1.08 v(xfix.x1.qn)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
save xfix.phi1b xfix.phi2 xfix.x1.qp xfix.x1.qn
tran 20p 8.824632e-09 0 1n
meas tran t_edge when v(xfix.phi1b)=0.54 rise=1
meas tran t_phi2 when v(xfix.phi2)=0.54 rise=1
meas tran t_end when v(xfix.phi2)=0.54 fall=1
meas tran q_p find v(xfix.x1.qp) at=8.814632e-09
meas tran q_n find v(xfix.x1.qn) at=8.814632e-09
echo "done = 1"
.endc
.end
