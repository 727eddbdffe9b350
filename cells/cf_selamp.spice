* cf_selamp: low-pass selective amplifier, fully differential gm-C resonator with CMFB and followers

.subckt cf_selamp VDD VSS INP INN OUTP OUTN VOCM VCM1 VCM2 IB ITUNE

*** bias: IB domain (0.50 uA in), ITUNE domain (1.1 uA in at code 28)
XPB   IB IB VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; IB diode, 2 fingers x 0.25 uA, long L for matching
XPT1  ITUNE ITUNE pt1 VDD sg13_lv_pmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; ITUNE diode, 10 units' W/L: two stacked groups of 20 units (its mismatch moves every code)
XPT2  pt1 ITUNE VDD VDD sg13_lv_pmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XPBN  nbd IB VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.25 uA into the NMOS IB diode
XNBD  nbd nbd VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NMOS IB-domain diode, 1 unit w=4 l=8 at 0.25 uA (noise 1.07x 2qI, vdsat 0.12 V)
XPTN1 ntd ITUNE ptn1 VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 0.21 uA into the NMOS ITUNE diode: four stacked groups of 8 units at 2 units' W/L
XPTN2 ptn1 ITUNE ptn2 VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XPTN3 ptn2 ITUNE ptn3 VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XPTN4 ptn3 ITUNE VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XNTD1 ntd ntd ntd1 VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; NMOS ITUNE-domain diode at 2 units' W/L: six stacked groups of 12 units
XNTD2 ntd1 ntd ntd2 VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XNTD3 ntd2 ntd ntd3 VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XNTD4 ntd3 ntd ntd4 VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XNTD5 ntd4 ntd ntd5 VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XNTD6 ntd5 ntd VSS VSS sg13_lv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XPVN  vnc IB VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.25 uA for the NMOS cascode bias
XNVN  vnc vnc VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low W/L diode: VNC ~0.35 V puts f1/f2 near 0.18 V
XNVP  vpc nbd VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.13 uA for the PMOS cascode bias
XNVQ  vqc nbd VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.25 uA into the quiet PMOS diode
XNVQC vq vnc vqc VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode: holds vqc near nbd (NMOS Early voltage is only a few volts), so vq's branch is 0.25 uA
XPVQ  vq vq VDD VDD sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quiet PMOS unit w=2 l=16 at 0.25 uA: gm/ID 8.6, noise 0.72x 2qI (flicker included), vsdsat 0.21 V
XPVP  vpc vpc VDD VDD sg13_lv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low W/L diode: VPC ~0.51 V puts ft1/ft2 near 0.88 V, 0.32 V for the top sources

*** converter tail reference: I0 R = UT ln 8 over an rppd like XR2/XR3, so
*** g2 and g3 follow ITUNE/UT and not 1/R (f0 then carries cap_cmim alone)
XMB1  b1 b1 VDD VDD sg13_lv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; delta-VGS pair 1:8, weak inversion (IC about 0.1), bulks at VDD so n cancels
XMB2  p2 b1 rb VDD sg13_lv_pmos w=512u l=4u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u ; 8 x XMB1
XRB   VDD rb VSS rppd w=0.5u l=49.5u b=8 ; 220 kOhm, XR2's segment width and bends: 0.24 uA at tt
XPC2  b2 bp p2 VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; holds XMB2's VSD at XMB1's less the 56 mV drop
XMN11 b2 b2 mn11 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1:1 mirror, four stacked w=4 l=16 each (strong inversion, 256 um2)
XMN12 mn11 b2 mn12 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN13 mn12 b2 mn13 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN14 mn13 b2 VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN21 m2 b2 mn21 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; into XMB1
XMN22 mn21 b2 mn22 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN23 mn22 b2 mn23 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN24 mn23 b2 VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC2  b1 bc m2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode: m2 at b2, XMN1's own VDS
XMN41 m4 b2 mn41 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; out to the tails' diode
XMN42 mn41 b2 mn42 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN43 mn42 b2 mn43 VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN44 mn43 b2 VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC4  vr bc m4 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode as XNC2
XMPR1 vr vr mpr1 VDD sg13_lv_pmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; tails' diode at one tail unit's W/L (w=2 l=16): four stacked groups of 4 units
XMPR2 mpr1 vr mpr2 VDD sg13_lv_pmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMPR3 mpr2 vr mpr3 VDD sg13_lv_pmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMPR4 mpr3 vr VDD VDD sg13_lv_pmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPRC  bc IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.06 uA: bc = VGS(XMN1) + VGS(XNC2) at a quarter density
XNRC  bc bc mrc VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRM1 mrc mrc nrm1 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRM2 nrm1 mrc nrm2 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRM3 nrm2 mrc nrm3 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRM4 nrm3 mrc VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRP  bp nbd VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.06 uA: bp = VDD - VSG(XMB1) - VSG(XPC2) at a quarter density
XPRP  bp bp prp VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRB  prp prp VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMSU  st IB VDD VDD sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; start-up: 16 nA pulls st up while the loop is off (b2 low)
XMSD  st b2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds st within a millivolt of VSS once the loop runs
XMS1  b1 st ms VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls b1 low to start; stacked so its leak at ff, 85 C stays under 0.1% of XMB1's current
XMS2  ms st VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*** input stage: PMOS quad, weak inversion, 0.5 uA a device, 1 uA a side
XPTI  ti vq VDD VDD sg13_lv_pmos w=16u l=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; tail 2.0 uA, 8 quiet units (its noise is common mode)
XI1   f1n INP ti ti sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; INP half 1: 10u fingers (low VT), 160 um2 for 1/f and offset
XI2   f1n INP ti ti sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; INP half 2 (common-centroid partner of XI1)
XI3   f1p INN ti ti sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; INN half 1
XI4   f1p INN ti ti sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; INN half 2

*** n1 summing node, p side
XPM1P ft1p pcm1 VDD VDD sg13_lv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; CMFB1 output, 10 units w=2 l=4 x 0.25 uA = 2.5 uA (standing 1.25 + g3 half tail 2.0 - XPT1P 0.84); its gate is the CM loop's second pole, so a longer L rings the loop
XPT1P ft1p ITUNE VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; ITUNE-tracking part 0.84 uA at code 28 (8 x 0.105): kept below the 1.25 uA the bottom can take, so no latched-high CM state
XPC1P n1p vpc ft1p VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; PMOS cascode, weak inversion, 0.65..2.85 uA at full scale
XNC1P n1p gc1p f1p VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; NMOS cascode, weak inversion, gate regulated by XBB1P (NMOS gm/gds is only ~30 here)
XBB1P gc1p f1p VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster: holds f1p at its VGS (~0.16 V at 0.0625 uA), gain ~30 on the cascode
XBS1P gc1p IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster load 0.0625 uA (a quarter of an IB unit)
XNB1P f1p nbd VSS VSS sg13_lv_nmos w=36u l=8u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; fixed sink 2.25 uA = input side 1.0 + cascode standing 1.25 (> the 1.0 uA peak of g3's output); w=4 l=8 units, noise 1.07x 2qI
*** n1, n side
XPM1N ft1n pcm1 VDD VDD sg13_lv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; as XPM1P
XPT1N ft1n ITUNE VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; as XPT1P
XPC1N n1n vpc ft1n VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as XPC1P
XNC1N n1n gc1n f1n VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; NMOS cascode, weak inversion, gate regulated by XBB1N (NMOS gm/gds is only ~30 here)
XBB1N gc1n f1n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster: holds f1n at its VGS (~0.16 V at 0.0625 uA), gain ~30 on the cascode
XBS1N gc1n IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster load 0.0625 uA (a quarter of an IB unit)
XNB1N f1n nbd VSS VSS sg13_lv_nmos w=36u l=8u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; as XNB1P

*** n2 summing node, p side
XPM2P ft2p pcm2 VDD VDD sg13_lv_pmos w=22u l=4u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u ; CMFB2 output, 11 units = 2.75 uA nominal (1.25 + g2/g4 half tails 2.2 - XPT2P 0.84); l=4 as XPM1P
XPT2P ft2p ITUNE VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; ITUNE-tracking part 0.84 uA (as XPT1P)
XPC2P n2p vpc ft2p VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; PMOS cascode
XNC2P n2p gc2p f2p VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; NMOS cascode, weak inversion, gate regulated by XBB2P (NMOS gm/gds is only ~30 here)
XBB2P gc2p f2p VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster: holds f2p at its VGS (~0.16 V at 0.0625 uA), gain ~30 on the cascode
XBS2P gc2p IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster load 0.0625 uA (a quarter of an IB unit)
XNB2P f2p nbd VSS VSS sg13_lv_nmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; fixed sink 1.25 uA = cascode standing current
*** n2, n side
XPM2N ft2n pcm2 VDD VDD sg13_lv_pmos w=22u l=4u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u ; as XPM2P
XPT2N ft2n ITUNE VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; as XPT2P
XPC2N n2n vpc ft2n VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as XPC2P
XNC2N n2n gc2n f2n VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; NMOS cascode, weak inversion, gate regulated by XBB2N (NMOS gm/gds is only ~30 here)
XBB2N gc2n f2n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster: holds f2n at its VGS (~0.16 V at 0.0625 uA), gain ~30 on the cascode
XBS2N gc2n IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster load 0.0625 uA (a quarter of an IB unit)
XNB2N f2n nbd VSS VSS sg13_lv_nmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; as XNB2P

*** resonator capacitors: 24 pF floating on n1 and on n2, two antiparallel
*** 12 pF halves (4 x 3.0 pF each, 44.72 um square, 1.5 fF/um2)
XC1A1 n1p n1n cap_cmim w=44.72u l=44.72u ; n1 half A (top plate n1p)
XC1A2 n1p n1n cap_cmim w=44.72u l=44.72u
XC1A3 n1p n1n cap_cmim w=44.72u l=44.72u
XC1A4 n1p n1n cap_cmim w=44.72u l=44.72u
XC1B1 n1n n1p cap_cmim w=44.72u l=44.72u ; n1 half B (top plate n1n)
XC1B2 n1n n1p cap_cmim w=44.72u l=44.72u
XC1B3 n1n n1p cap_cmim w=44.72u l=44.72u
XC1B4 n1n n1p cap_cmim w=44.72u l=44.72u
XC2A1 n2p n2n cap_cmim w=44.72u l=44.72u ; n2 half A (top plate n2p)
XC2A2 n2p n2n cap_cmim w=44.72u l=44.72u
XC2A3 n2p n2n cap_cmim w=44.72u l=44.72u
XC2A4 n2p n2n cap_cmim w=44.72u l=44.72u
XC2B1 n2n n2p cap_cmim w=44.72u l=44.72u ; n2 half B (top plate n2n)
XC2B2 n2n n2p cap_cmim w=44.72u l=44.72u
XC2B3 n2n n2p cap_cmim w=44.72u l=44.72u
XC2B4 n2n n2p cap_cmim w=44.72u l=44.72u

*** g2: input n1, output n2 (n1p up -> n2p up)
XP2TA s2a vr VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; V-I tail a, I0 = 0.48 uA from the reference (2 units of XMPR), its noise through R differentially
XP2TB s2b vr VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; V-I tail b
XP2A  d2a n1p s2a s2a sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V-I device, weak inversion, bulk=source (no body effect, low VSG)
XP2B  d2b n1n s2b s2b sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V-I device
XR2   s2a s2b VSS rppd w=0.5u l=48u b=50 ; 1.26 MOhm: (R+2nUT/I0) = 0.35 V/(0.5*I0) sets +-0.35 V at 50% of I0; XRB's segments, so I0 R holds over process
XD2A  d2a d2a ss2 VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; gain-cell input diode, weak inversion, 40 um2
XD2B  d2b d2b ss2 VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; gain-cell input diode
XDS2  ss2 ss2 VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; common diode (1 uA, constant): lifts the diodes so t2 has headroom
XQ2A  ft2p d2a t2 VSS sg13_lv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; gain-cell output, 2.1 uA, same density as the diodes
XQ2B  ft2n d2b t2 VSS sg13_lv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; gain-cell output
XT2   t2 ntd VSS VSS sg13_lv_nmos w=80u l=4u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u ; tail I_T2 = 40 x 0.105 = 4.2 uA, copy of ITUNE x4

*** g3 and g4: shared V-I on n2; g3 outputs to n1 (n2p up -> n1p down),
*** g4 to n2 (n2p up -> n2p down: damping)
XP3TA s3a vr VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; V-I tail a, I0 = 0.48 uA from the reference
XP3TB s3b vr VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; V-I tail b
XP3A  d3a n2p s3a s3a sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V-I device (as XP2A)
XP3B  d3b n2n s3b s3b sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V-I device
XR3   s3a s3b VSS rppd w=0.5u l=48u b=50 ; as XR2
XD3A  d3a d3a ss3 VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; gain-cell input diode
XD3B  d3b d3b ss3 VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; gain-cell input diode
XDS3  ss3 ss3 VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; common diode
XQ3A  ft1n d3a t3 VSS sg13_lv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; g3 output, 2.1 uA
XQ3B  ft1p d3b t3 VSS sg13_lv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; g3 output
XT3   t3 ntd VSS VSS sg13_lv_nmos w=80u l=4u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u ; tail I_T3 = 4.2 uA
XQ4A  ft2n d3a t4 VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g4 output, 0.21 uA: g4/g3 = 1/10
XQ4B  ft2p d3b t4 VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g4 output
XT4   t4 ntd VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; tail I_T4 = 4 x 0.105 = 0.42 uA

*** CMFB1: differential-difference pairs on n1 vs VCM1; the sense-side sum x1
*** falls as n1 CM rises and sets the top sources XPM1P/N (via XNX1M, XPX1)
XPC1A  c1a IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC1AR c1ar IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC1B  c1b IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC1BR c1br IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XCA1  x1 n1p c1a c1a sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; senses n1p
XCA2  VSS VCM1 c1ar c1ar sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; reference side
XRCA  c1a c1ar VSS rhigh w=0.5u l=37u b=13 ; 1.7 MOhm sets the CMFB's gm: more degeneration buys phase margin and costs CM error at the corners
XCB1  x1 n1n c1b c1b sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; senses n1n
XCB2  VSS VCM1 c1br c1br sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; reference side
XRCB  c1b c1br VSS rhigh w=0.5u l=37u b=13 ; as XRCA
XNX1  x1 x1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; CMFB sense-side sum, 0.25 uA nominal (falls as the CM rises)
XNX1M xm1 x1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 copy into the PMOS diode
XNX1C pcm1 vnc xm1 VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode: holds xm1 near x1 (this NMOS has only ~1 V of Early voltage at 4u)
XPX1  pcm1 pcm1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS diode, 1 unit w=2 l=4 at 0.25 uA; XPM1P/N are 10 units: 2.5 uA a side

*** CMFB2: same on n2 vs VCM2, setting XPM2P/N
XPC2A  c2a IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC2AR c2ar IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC2B  c2b IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XPC2BR c2br IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 0.125 uA
XCC1  x2 n2p c2a c2a sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; senses n2p
XCC2  VSS VCM2 c2ar c2ar sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; reference side
XRCC  c2a c2ar VSS rhigh w=0.5u l=37u b=13 ; as XRCA
XCD1  x2 n2n c2b c2b sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; senses n2n
XCD2  VSS VCM2 c2br c2br sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; reference side
XRCD  c2b c2br VSS rhigh w=0.5u l=37u b=13 ; as XRCA
XNX2  x2 x2 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; CMFB sense-side sum, 0.25 uA nominal (falls as the CM rises)
XNX2M xm2 x2 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 copy into the PMOS diode
XNX2C pcm2 vnc xm2 VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode: holds xm2 near x2 (this NMOS has only ~1 V of Early voltage at 4u)
XPX2  pcm2 pcm2 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS diode, 1 unit; XPM2P/N are 11 units: 2.75 uA a side

*** output followers and VOCM
XPFOP OUTP vq VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; follower source 0.5 uA, 2 quiet units
XPFON OUTN vq VDD VDD sg13_lv_pmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; follower source 0.5 uA
XFP   VSS n2p OUTP OUTP sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; follower, bulk=source (gain 0.985), 5u fingers for low VSG (0.28 V at tt)
XFN   VSS n2n OUTN OUTN sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; follower
XROP  OUTP VOCM VSS rhigh w=0.5u l=37u b=19 ; 2.4 MOhm, loads each follower by < 0.1 uA at full swing
XRON  OUTN VOCM VSS rhigh w=0.5u l=37u b=19 ; matched partner

*** common-mode compensation of CMFB1/CMFB2: 1 pF from each resonator node
*** to VSS makes the n1/n2 common-mode poles dominant. Without them the
*** common mode of n1 and n2 went rail to rail at about 1.6 MHz after the
*** supply ramp in the whole chain (the floating 24 pF add nothing to the
*** common mode). Differentially the two 1 pF in series add 0.5 pF to 24 pF.
XCM1P n1p VSS cap_cmim w=26u l=26u ; 1.0 pF, CM pole of n1
XCM1N n1n VSS cap_cmim w=26u l=26u ; 1.0 pF
XCM2P n2p VSS cap_cmim w=26u l=26u ; 1.0 pF, CM pole of n2
XCM2N n2n VSS cap_cmim w=26u l=26u ; 1.0 pF
.ends cf_selamp
