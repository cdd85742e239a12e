* bias_gen loop gains at maximum gain

.param vdd=1.5

* The other blocks, for a configuration that supplies bias_gen alone; a configuration that
* lists them replaces these copies.
.include ../spice/mixer_core.spice
.include ../build/xschem/rf_input.spice
.include ../build/xschem/lo_input.spice
.include ../build/xschem/cmfb_amp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u
xbias vdd vss ibias vbn vbp vbl vbq vcmref vwell vbcm ibias_sense vbn_sense vbq_sense bias_gen

* RF PORTS
rrfp rfp 0 50
rrfn rfn 0 50
xrf rfp rfn gp gn vbn vss rf_input

* LO PORTS
* The 50 Ohm terminations hold both quad bases at VBQ, so VBQ carries the whole base current.
rlop lop 0 50
rlon lon 0 50
xlo lop lon lobp lobn vbq vss lo_input

* CORE AND CMFB
xcore vdd vss gp gn lobp lobn outp outn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core
xcmfb vdd vss outp outn vcmref vbcm vcmfb cmfb_amp

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n vss {vdd}
vatt2 att2_n vss {vdd}
vatt3 att3_n vss {vdd}

* FILTER INPUT
cfilterp outp vss 1p
cfiltern outn vss 1p
rfilter outp outn 40k

* LOOP PROBES
* Each loop is broken between the output it regulates and its sense port, with a voltage
* and a current injection each, so the finite impedances on both sides drop out.
vdrive_vbe ibias probe_vbe 0
vinject_vbe probe_vbe ibias_sense dc 0 ac 0
iinject_vbe 0 probe_vbe dc 0 ac 0

vdrive_vbn vbn probe_vbn 0
vinject_vbn probe_vbn vbn_sense dc 0 ac 0
iinject_vbn 0 probe_vbn dc 0 ac 0

vdrive_vbq vbq probe_vbq 0
vinject_vbq probe_vbq vbq_sense dc 0 ac 0
iinject_vbq 0 probe_vbq dc 0 ac 0

.option method=gear reltol=1e-4
* A 1 TOhm shunt from every node to ground lets the operating point converge at fast_hot, where
* gmin and source stepping stopped on a NaN in the npn13G2 self-heating once cmfb_amp had C3 and
* C4. At tt it moves no printed margin, unity-gain frequency or loop gain.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* wrdata writes into the run folder, where the post script reads the files.

* VBE LOOP
alter @vinject_vbe[acmag]=1
ac dec 20 1m 10g
set voltage_plot = $curplot
alter @vinject_vbe[acmag]=0
alter @iinject_vbe[acmag]=1
ac dec 20 1m 10g
alter @iinject_vbe[acmag]=0
let drive_voltage = {$voltage_plot}.v(ibias)
let load_voltage = {$voltage_plot}.v(ibias_sense)
let drive_current = i(vdrive_vbe)
let load_current = i(vinject_vbe)
wrdata bias_loop_vbe.txt drive_voltage load_voltage drive_current load_current

* VBN REPLICA LOOP
alter @vinject_vbn[acmag]=1
ac dec 20 1m 10g
set voltage_plot = $curplot
alter @vinject_vbn[acmag]=0
alter @iinject_vbn[acmag]=1
ac dec 20 1m 10g
alter @iinject_vbn[acmag]=0
let drive_voltage = {$voltage_plot}.v(vbn)
let load_voltage = {$voltage_plot}.v(vbn_sense)
let drive_current = i(vdrive_vbn)
let load_current = i(vinject_vbn)
wrdata bias_loop_vbn.txt drive_voltage load_voltage drive_current load_current

* VBQ REGULATOR
alter @vinject_vbq[acmag]=1
ac dec 20 1m 10g
set voltage_plot = $curplot
alter @vinject_vbq[acmag]=0
alter @iinject_vbq[acmag]=1
ac dec 20 1m 10g
alter @iinject_vbq[acmag]=0
let drive_voltage = {$voltage_plot}.v(vbq)
let load_voltage = {$voltage_plot}.v(vbq_sense)
let drive_current = i(vdrive_vbq)
let load_current = i(vinject_vbq)
wrdata bias_loop_vbq.txt drive_voltage load_voltage drive_current load_current
.endc
.end
