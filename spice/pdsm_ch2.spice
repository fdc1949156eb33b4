* pdsm_ch2: CH2 swap quad

.subckt pdsm_ch2 vdd vss ap an bp bn ch2
* Local drivers
* small first inverter, the bridge's only load; the second drives the eight switch
* gates, ~50 fF with wires
XI1 c2b ch2 vdd vss pdsm_ch2_inv wn=0.74u wp=1.12u
XI2 c2t c2b vdd vss pdsm_ch2_inv wn=1.5u wp=3u
XCW1 c2t vss cparasitic c=5f
XCW2 c2b vss cparasitic c=5f

* Straight pair, on while ch2 = 0
* L = 0.5 um for the lower Vt (0.34 V at ss_cold against 0.49 V at 0.13 um), which keeps
* the gate on at mid-rail at 1.08 V, -40 C; NMOS and PMOS equal, so their charge
* injection at a swap cancels to first order
XMN1 bp c2b ap vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 bp c2t ap vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 bn c2b an vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 bn c2t an vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Crossed pair, on while ch2 = 1
XMN3 bp c2t an vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 bp c2b an vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 bn c2t ap vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 bn c2b ap vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pdsm_ch2

* Local inverter
.subckt pdsm_ch2_inv y a vdd vss wn=0.74u wp=1.12u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pdsm_ch2_inv
