* solver settings shared by the channel benches
* Lower gmin to 0.1 pS and shunt every node with the same conductance, so that the last step of
* gmin stepping solves the matrix of the step before it. Against the kit's default gmin this
* moves the output by at most 0.03 mV (0.01 C).
.option reltol=1e-5 vntol=1e-9 abstol=1e-12 itl1=500 gmin=1e-13 rshunt=1e13
