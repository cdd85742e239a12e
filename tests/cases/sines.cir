* sine sources in wrdata format for the viomix reader

* RF INPUT
* 50 mV differential at 200 MHz on a 40 mV common mode at the same frequency
vrfcm rfcm 0 sin(0.6 40m 200meg)
vrfp rfp rfcm sin(0 25m 200meg 0 0 20)
vrfn rfn rfcm sin(0 -25m 200meg 0 0 20)

* LO
vlop lop 0 sin(0.9 150m 190meg)

* IF OUTPUT
* 200 mV differential at 10 MHz, a 60 mV common mode at 10 MHz and 10 mV of RF feed-through
vifcm ifcm 0 sin(0.95 60m 10meg)
vifp1 ifp1 ifcm sin(0 100m 10meg 0 0 30)
vifn1 ifn1 ifcm sin(0 -100m 10meg 0 0 30)
vifp ifp ifp1 sin(0 5m 200meg)
vifn ifn ifn1 sin(0 -5m 200meg)

* LOADS
rrfp rfp 0 1k
rrfn rfn 0 1k
rlop lop 0 1k
rifp ifp 0 1k
rifn ifn 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 300n 200n 10p
linearize
wrdata sines.txt v(rfp) v(lop) v(ifn) v(rfn) v(ifp)
.endc
.end
