* pdsm_gm: gm-stage

* With ch1 = 0 a rising inp sinks current at outp and sources as much at outn.
.subckt pdsm_gm vdd vss inp inn outp outn ch1 ib
Xcore vdd vss inp inn outp outn ch1 ib vbn vbnc vbpc vrefn vrefp vtop pdsm_gm_core
Xaux vdd vss ib vbn vbnc vbpc vrefn vrefp vtop outp outn pdsm_gm_aux
.ends pdsm_gm
