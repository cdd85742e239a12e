.include ../build/xschem/gm_pair.spice
.include ../build/xschem/boost_sources.spice
.include ../build/xschem/switch_quad.spice
.include ../build/xschem/active_load.spice
.include ../build/xschem/gain_network.spice
.include ../build/xschem/output_caps.spice

.subckt mixer_core vdd vss gp gn lobp lobn outp outn vbp vbl vcmfb att1_n att2_n att3_n vwell

* TRANSCONDUCTOR AND BOOST
xgm gp gn ep en vss gm_pair
xboost vdd vbp ep en boost_sources

* QUAD
xquad lobp lobn ep en outp outn vss switch_quad

* LOAD AND OUTPUT NETWORK
xload vdd vbl vcmfb outp outn active_load
xgain outp outn att1_n att2_n att3_n vwell vss gain_network
xcaps outp outn vdd vss output_caps

.ends mixer_core
