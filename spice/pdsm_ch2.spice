* pdsm_ch2: slow chopper CH2, a transmission-gate swap quad between the
* integrator outputs (ap, an) and the comparator inputs (bp, bn).
*   ch2 = 0: bp-ap, bn-an        ch2 = 1: bp-an, bn-ap
* ch2 is a logic input (0 / vdd) from a bridge: it drives only the first
* local inverter here, so every gate edge of the quad is a transistor's.
* Signals span 0.15 V .. vdd-0.15 V; the load is the comparator's gates
* (no DC current), so a few kOhm on-resistance settles in a few ns.
* No static current: CMOS gates and switches only.
*
* Junction areas: drain/source extension 0.34 um (as the kit's std cells):
*   as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

.subckt pdsm_ch2 vdd vss ap an bp bn ch2
* --- local drivers: ch2 -> c2b (first gate seen by the bridge) -> c2t
* small first inverter: light load on the bridge; second inverter drives
* the 8 switch gates (about 8 x 4 um x 0.5 um gates, ~50 fF with wires)
XI1 c2b ch2 vdd vss pdsm_ch2_inv wn=0.74u wp=1.12u
XI2 c2t c2b vdd vss pdsm_ch2_inv wn=1.5u wp=3u
XCW1 c2t vss cparasitic c=5f
XCW2 c2b vss cparasitic c=5f

* --- straight pair, on while ch2 = 0 (NMOS gate c2b, PMOS gate c2t)
* W = 4 um, L = 0.5 um: the long-L lv devices have the lower Vt
* (0.34 V ss_cold vs 0.49 V at L = 0.13 um), which keeps the gate on at
* mid-rail at 1.08 V, -40 C; both devices equal so the charge that they
* inject at a swap cancels to first order.
XMN1 bp c2b ap vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 bp c2t ap vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 bn c2b an vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 bn c2t an vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --- crossed pair, on while ch2 = 1 (NMOS gate c2t, PMOS gate c2b)
XMN3 bp c2t an vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 bp c2b an vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 bn c2t ap vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 bn c2b ap vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pdsm_ch2

* Static CMOS inverter: y = not a.
.subckt pdsm_ch2_inv y a vdd vss wn=0.74u wp=1.12u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pdsm_ch2_inv
