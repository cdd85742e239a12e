* cmfb loop gain at every gain code and common-mode step

.param vdd=1.5

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u
xbias vdd vss ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

* RF PORTS
rrfp rfp 0 50
rrfn rfn 0 50
xrf rfp rfn gp gn vbn vss rf_input

* LO PORTS
* The 50 Ohm terminations hold both quad bases at VBQ, so each transistor takes half its side.
rlop lop 0 50
rlon lon 0 50
xlo lop lon lobp lobn vbq vss lo_input

* FROZEN QUAD
* DC through the base feeds sets the bases about 0.1 V either side of VBQ, so one transistor of
* each pair is on, as the running LO holds it for most of each cycle. side is 1 for state a, -1
* for state b and 0 for the LO at rest.
.param side=0 ifreeze=24u
ifreezep 0 lobp dc {side*ifreeze}
ifreezen lobn 0 dc {side*ifreeze}

* CORE AND CMFB
xcore vdd vss gp gn lobp lobn outp outn vbp vbl vcmfb_core att1_n att2_n att3_n vwell mixer_core
xcmfb vdd vss outp outn vcmref vbcm vcmfb_amp cmfb_amp

* GAIN PINS
* The code is ATT1_N ATT2_N ATT3_N read as a decimal number (011 is 11).
.param code=111
vatt1 att1_n vss {vdd*floor(code/100)}
vatt2 att2_n vss {vdd*(floor(code/10)-10*floor(code/100))}
vatt3 att3_n vss {vdd*(code-10*floor(code/10))}

* FILTER INPUT
cfilterp outp vss 1p
cfiltern outn vss 1p
rfilter outp outn 40k

* LOOP PROBE
* Double injection at the break, so the finite driver and load impedances drop out.
vdrive vcmfb_amp probe 0
vinject probe vcmfb_core dc 0 ac 1
iinject 0 probe dc 0 ac 0

* COMMON-MODE STEP
* Both sources are zero at DC, so the loop-gain runs do not see them.
istepp vss outp dc 0 pulse(0 20u 50n 1n 1n 1 2)
istepn vss outn dc 0 pulse(0 20u 50n 1n 1n 1 2)

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* LOOP GAIN PER QUAD STATE AND CODE
* wrdata writes into the folder that ngspice runs in, which is the run folder that the post
* script reads as $SIGNOFF_DIR. ngspice itself does not see that variable. The file name ends in
* the code and the state's letter, none for the LO at rest (cmfb_loop_011b.txt).
foreach state rest a b
  alterparam side=0
  set suffix = ""
  strcmp other $state a
  if $other = 0
    alterparam side=1
    set suffix = a
  end
  strcmp other $state b
  if $other = 0
    alterparam side=-1
    set suffix = b
  end

  foreach code 111 011 001 000
    alterparam code=$code
    reset
    alter @vinject[acmag]=1
    alter @iinject[acmag]=0
    ac dec 20 1k 10g
    set voltage_plot = $curplot
    alter @vinject[acmag]=0
    alter @iinject[acmag]=1
    ac dec 20 1k 10g
    let drive_voltage = {$voltage_plot}.v(vcmfb_amp)
    let load_voltage = {$voltage_plot}.v(vcmfb_core)
    let drive_current = i(vdrive)
    let load_current = i(vinject)
    wrdata cmfb_loop_{$code}{$suffix}.txt drive_voltage load_voltage drive_current load_current
  end
end

* COMMON-MODE STEP AT MAXIMUM GAIN
alterparam side=0
alterparam code=111
reset
tran 0.1n 300n
let cm = (v(outp) + v(outn)) / 2
meas tran cm_before avg cm from=30n to=50n
meas tran cm_final avg cm from=250n to=300n
meas tran cm_peak max cm from=50n to=300n
let cm_step_mv = 1e3 * (cm_final - cm_before)
let cm_overshoot_pct = 100 * (cm_peak - cm_final) / (cm_final - cm_before)
* The settling time is the last sample outside a band of 2% of the step.
let excess = abs(cm - $&cm_final)
let band = 0.02 * abs($&cm_final - $&cm_before)
let outside = excess gt $&band
let cm_settle_ns = 1e9 * (vecmax(time * outside) - 50n)
print cm_step_mv cm_overshoot_pct cm_settle_ns
.endc
.end
