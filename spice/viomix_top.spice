.include mixer_core.spice
.include ../build/xschem/rf_input.spice
.include ../build/xschem/lo_input.spice
.include ../build/xschem/cmfb_amp.spice
.include ../build/xschem/bias_gen.spice

.subckt viomix_top vdd vss rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n

* INPUTS
xrf rfp rfn gp gn vbn vss rf_input
xlo lop lon lobp lobn vbq vss lo_input

* CORE
xcore vdd vss gp gn lobp lobn ifp ifn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core

* COMMON-MODE FEEDBACK AND BIAS
* Each bias loop closes here, at its sense port, so that a testbench can break it.
xcmfb vdd vss ifp ifn vcmref vbcm vcmfb cmfb_amp
xbias vdd vss ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

.ends viomix_top
