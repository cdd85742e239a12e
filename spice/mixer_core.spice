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

* WIRE LOAD ESTIMATES
* These stand for the routing of the undrawn core and go when the extracted core replaces it.
xwire_ep ep vss cparasitic c=25f
xwire_en en vss cparasitic c=25f
xwire_outp outp vss cparasitic c=40f
xwire_outn outn vss cparasitic c=40f
xwire_lobp lobp vss cparasitic c=15f
xwire_lobn lobn vss cparasitic c=15f
xwire_gp gp vss cparasitic c=15f
xwire_gn gn vss cparasitic c=15f

.ends mixer_core
