* ============================================================================
* bias.spice -- reference current, load biases and replica loop
* ============================================================================

* ----------------------------------------------------------------------------
* OTA 1, standard PMOS pair
* ----------------------------------------------------------------------------

* The inputs sit at 0.45 V and the output drives vg, the gate of the pass
* device, up to about 1.17 V at ff_hot. An lvt pair, or a standard pair at L 0.15 to 0.18, puts the tail
* too low there and the output device drops out of saturation. At L 0.5
* the offset stays within 3 mV at every corner and the tail keeps about
* 0.1 V at ss_cold.
.subckt bias_ota1 inp inn out pb vdd vss

* tail, 1:1 from the bias diode, 10 uA at tt
XT  tail pb  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9

* pair
XA  mir  inp tail vdd sky130_fd_pr__pfet_01v8     w=32 l=0.5 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
XB  out  inn tail vdd sky130_fd_pr__pfet_01v8     w=32 l=0.5 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9

* mirror, L 4 for gain
XNA mir  mir  vss  vss sky130_fd_pr__nfet_01v8     w=1  l=4        ad=0.29 as=0.29 pd=2.58  ps=2.58
XNB out  mir  vss  vss sky130_fd_pr__nfet_01v8     w=1  l=4        ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends bias_ota1

* ----------------------------------------------------------------------------
* OTA 2, lvt PMOS pair
* ----------------------------------------------------------------------------

* The inputs sit 0.9 V below VDD and the output must reach vb, down to
* 0.61 V at ff_hot with the LO absent. An NMOS pair there leaves its output
* device with under 0.1 V and the replica drain settles 10 to 20 mV low.
.subckt bias_ota2 inp inn out pb vdd vss

* tail, twice the bias diode, 20 uA at tt
* vb steps by 70 to 90 mV when the LO starts, and the tail alone slews the
* 10 pF on vb. At a quarter of this it took 400 ns at ss_cold.
XT  tail pb  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2

* pair, weak inversion
XA  mir  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XB  out  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* mirror
XNA mir  mir  vss  vss sky130_fd_pr__nfet_01v8     w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XNB out  mir  vss  vss sky130_fd_pr__nfet_01v8     w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends bias_ota2

* ----------------------------------------------------------------------------
* Currents and references
* ----------------------------------------------------------------------------

.subckt bias_current vg rep pb vbp vbn cref vdd vss

* OTA tail bias
* 122 k under the diode: 10 uA at tt, 7 to 14 uA over the corners, and no
* zero-current state to start from
XPB  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRB  pb  vss vss     sky130_fd_pr__res_high_po  w=0.35 l=120

* reference branch
* One current through 2 Rrep above an NMOS pass device and Rrep below it.
* OTA 1 holds rep at vref, so cref sits at VDD - 2 vref exactly, a
* resistor ratio with no mirror in between. lvt W 8 / L 1 keeps its gate
* under 1.2 V at ss_cold, where cref leaves it 0.27 V of drain.
XRC1 vdd rc1  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC2 rc1 rc2  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC3 rc2 rc3  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC4 rc3 rc4  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC5 rc4 rc5  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC6 rc5 rc6  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC7 rc6 rc7  vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC8 rc7 cref vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XPS  cref vg rep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRR1 rep rr1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRR4 rr3 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* OTA 1 compensation
XCG  vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* copy branch into the load's PMOS diode
* Same device over its own Rrep, so it carries I_ref with its drain near
* cref. The diode is 3 load units, so a load unit carries 15 uA.
XNC  vbp vg rcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRP1 rcp rp1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP4 rp3 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XPD  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* vbp decoupling, returned to vdd so the load sources follow the supply
XCP  vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vbn, 45 uA into 3.6 sink units for 12.5 uA per unit
* degenerated like the sink, 15.6 k / 3.6
XPN  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6   l=1 nf=3 ad=1.16  as=1.16  pd=9.16 ps=9.16
XNN  vbn vbn snn vss sky130_fd_pr__nfet_01v8     w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
XSNN snn vss vss     sky130_fd_pr__res_high_po   w=2.85 l=36.6

.ends bias_current

* ----------------------------------------------------------------------------
* Source-node rail
* ----------------------------------------------------------------------------

* vsh feeds the switch PMOS of the core and replica, so each source node
* stops short of VDD. A source node rises at nearly constant current through
* its half period, so its high level follows the switch current rather than
* vsh itself. The loop therefore sets vsh so that one finger of the switch
* PMOS, gate at vss and drain held at vb, carries vb / R_Q. That tracks the
* switch's own threshold and mobility over the corners, and vb. Where the
* finger cannot reach that current even from VDD, pg falls to the bottom of
* its range and vsh saturates one pass-device drop under VDD.
.subckt bias_rail_amp vb vsh out vbp vbn vdd vss

* reference, switch-PMOS finger into R_Q
* R_Q sets the rail level, and the poly corner moves vsh by about 45 mV,
* lowest with the resistors high.
XQ   q    vss  vsh  vsh sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRQ  q    vss  vss      sky130_fd_pr__res_high_po   w=0.35 l=24

* minimum load, two sink units
XBL1 vsh  vbn  vss bias_sink
XBL2 vsh  vbn  vss bias_sink

* tail bias, 7.5 uA mirrored 1:2 for 15 uA at tt
XTI  tb   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
XTD  tb   tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=1 nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16
XT   tail tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=1 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74

* error amplifier, lvt NMOS pair at the level of vb
* q goes to the mirror-diode side: a replica current above target lifts q
* and pg with it, which throttles the pass device. The output reaches
* down to about 0.2 V.
XEA  mir  q    tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9
XEB  out  vb   tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9
XMA  mir  mir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB  out  mir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends bias_rail_amp

.subckt bias_rail_pass pg vsh vdd vss

* pass device
* At ss, -40 C and 1.62 V with typical resistors vsh sits 55 mV under VDD
* at full load, and this device needs pg at 0.46 V there. A 48 um device
* left the amplifier at the bottom of its range, with no loop gain.
XP   vsh  pg   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54

* Miller capacitor, 4.4 pF, with a 2.8 k nulling resistor
* The resistor puts a zero near the output pole at zero load, where the
* pass device carries only the minimum load. Without it the zero-load
* margin was 48 deg at tt and ss_cold with a 48 um pass device.
XRZ  pg   cz   vss sky130_fd_pr__res_high_po w=1.41 l=12
XCC1 cz   vsh  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC2 cz   vsh  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* decoupling, 8 x 2.2 pF
* Each source node takes about 0.19 pC a half period at 0.9 mA, which
* leaves 2 to 6 mV of ripple on vsh.
XCD1 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD2 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD3 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD4 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD5 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD6 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD7 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD8 vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bias_rail_pass

.subckt bias_rail vb vsh vbp vbn vdd vss
XA vb vsh pg vbp vbn vdd vss bias_rail_amp
XP pg vsh vdd vss bias_rail_pass
.ends bias_rail

* sink unit of the load, 12.5 uA from vbn
.subckt bias_sink drain vbn vss
XK drain vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS source vss vss sky130_fd_pr__res_high_po w=0.69 l=32
.ends bias_sink

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* Loop polarity: a replica drain that sits too high needs more device
* current, so rdf goes to the non-inverting (mirror-diode) side of OTA 2.
* rep goes to the inverting side of OTA 1, because the pass device is a
* follower.
.subckt bias vref rdf vb vsh vbp vbn vdd vss
X1 vref rep vg pb vdd vss bias_ota1
X2 rdf cref vb  pb vdd vss bias_ota2
XC vg rep pb vbp vbn cref vdd vss bias_current
XR vb vsh vbp vbn vdd vss bias_rail
.ends bias
