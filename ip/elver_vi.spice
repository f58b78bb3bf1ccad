.subckt elver_vi vdd vss vset vline rs vg root ib
* vline is not used inside: root's target is the CTAT voltage vct, not a replica of the lines

*** BIAS FROM IB
* ib diode, lvt: ib sits near vdd - 0.6 V, above the bias sink's 0.3 V compliance
XPB   ib   ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
* 1 uA into the OTA tail diode
XPB1  nb   ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
XNB   nb   nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.6 ps=8.6

*** V-TO-I LOOP
* tail 1 uA; W/L 1/2 keeps its Vdsat under the 0.14 V left at ss_1v7_m40 below the lvt pair
XNT   tvi  nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
* lvt pair at 0.6 V common mode, 320 um2 each: sigma(dVT) 0.43 mV, 0.07 % of vset
* rs up -> pg up -> pass current down
XNI1  oa    rs   tvi vss sky130_fd_pr__nfet_01v8_lvt W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNI2  ota_o vset tvi vss sky130_fd_pr__nfet_01v8_lvt W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
* lvt load near the pass device's current density, so oa sits near pg (low systematic offset)
XPL1  oa    oa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPL2  ota_o oa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
* loop-gain probe (0 V, 0 A; benches/biasloop.sp): OTA output ota_o to the pass gate pg
Vlp_vi ota_o pg DC 0
Ilp_vi 0 pg DC 0
* pass device and copy, two W=60 L=20 lvt in series a side (W/L 60/40, gm/ID about 4 at 10 uA):
* 2400 um2 a side, 0.13 % copy-to-pass current; their 20 pF at pg is the loop's dominant pole
XPP1  pp   pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=20 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPP2  rs   pg pp  vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=20 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPC1  pc   pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=20 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPC2  din  pg pc  vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=20 ad=17.4 as=17.4 pd=120.6 ps=120.6

*** MIRROR
* M1, M2 W/L 240/20: weak inversion keeps VDSAT under root at 125 C (0.15 V); 4800 um2,
* sigma(dVT) = 3.36 mV um x sqrt(2/4800) = 0.069 mV, 0.14 % of the ratio at gm/ID 20
* M3 cascode, its gate vbc from the drain loop below, so x1 follows root
XN3   din  vbc x1  vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XN1   x1   din vss vss sky130_fd_pr__nfet_01v8 W=240 L=20 ad=69.6 as=69.6 pd=480.6 ps=480.6
* M2's gate is din itself: a series R in the gate line adds 4kTR x gm2^2 below its corner
* (2.3 kOhm with 20 pF gave 52 uVrms at the output, code 255, tt)
XN2   root din vss vss sky130_fd_pr__nfet_01v8 W=240 L=20 ad=69.6 as=69.6 pd=480.6 ps=480.6

*** DRAIN LOOP: X1 HELD AT ROOT
* M1 and M2 see one VDS wherever vg leaves root, in saturation or not: at 125 C root sits
* near M2's knee, and at ff 125 C on 1.7 V vg meets its rail and root falls below it
XPDT  tdr  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
* lvt pair, 80 um2 each: sigma(dVT) 1.2 mV
* x1 up -> XPD1 takes less -> vbc down -> x1 down
XPD1  dd1  x1   tdr vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPD2  dd2  root tdr vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* lvt mirrors, L=8
XND1  dd1  dd1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XND2  dd2  dd2 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XND3  pdd  dd1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNDO  vbo  dd2 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPDD  pdd  pdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPDO  vbo  pdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
* loop-gain probe (0 V, 0 A; benches/biasloop.sp): amplifier output vbo to M3's gate vbc
Vlp_dr vbo vbc DC 0
Ilp_dr 0 vbc DC 0
* dominant pole at vbc
XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

*** ROOT TARGET VCT = VGS(XNCT) X RR / RC
* root about 0.24 V at -40 C, 0.20 V at 27 C, 0.15 V at 125 C, for the ladder's region
XPB3  ctb  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
* deep weak inversion: VGS falls with temperature nearly in the ratio root must
XNCT  ctb  cta vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
* loop-gain probe (0 V, 0 A; benches/biasloop.sp): XNCT's drain ctb to the follower's gate ctg
Vlp_ct ctb ctg DC 0
Ilp_ct 0 ctg DC 0
* the follower sets cta, so Rc carries VGS(XNCT) / Rc
XNCF  ctf  ctg cta vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRC   cta  vss vss sky130_fd_pr__res_high_po W=0.35 L=520
* dominant pole at ctb
XCCT  ctb  vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* 1:1 into Rr; Rr / Rc about 0.47, one resistor type
XPCT1 ctf  ctf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
XPCT2 vct  ctf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
XRR   vct  vss vss sky130_fd_pr__res_high_po W=0.35 L=249
* vct filtered above about 70 kHz (with Rr): its noise reaches the output through vg and the
* ladder's gate capacitance (noise bench, code 255)
XCVCT vct  vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70

*** VG LOOP: ROOT SERVOED TO VCT
* Slow after start-up, so that vg floats on the units' gate capacitance through a code step
* and the loop does not answer root's dip
* tail 1 uA: a slower vg loop puts less of its noise on vg, and so on the output
XPVT  tvg  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=8 ad=2.03 as=2.03 pd=14.6 ps=14.6
* lvt pair in weak inversion; root low -> XPV1 takes more -> vg up -> root up
XPV1  na   root tvg vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPV2  nbb  vct  tvg vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* lvt diodes keep the pair's drains low
XNA   na   na  vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNBD  nbb  nbb vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
* cascodes from ib hold the mirror outputs near 1 V whatever vg does; gated from ctb instead,
* the operating point did not converge at ss_1v7_m40
XNCC  pcd  ib  ncc vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNC   ncc  na  vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPCD  pcd  pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6

* SLOW OUTPUT, ALWAYS ON
* four unit devices in series a side, 1/4 of a unit: 125 nA a side at rest and a loop 16
* times slower than the start-up output's (unity gain 2.7 to 3.4 kHz on the units' 37 pF at
* the hot corners, biasloop); 1/8 of a unit could not lift vg after a 1 ms vdd ramp in time
* at ff_1v9_125 (223 us). Unit devices, not one small device, keep the mirror in its diode's bin.
XPS1  ps1  pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPS2  ps2  pcd ps1 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPS3  ps3  pcd ps2 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPS4  vgo  pcd ps3 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNSC  vgo  ib  ns0 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNS1  ns0  nbb ns1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNS2  ns1  nbb ns2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNS3  ns2  nbb ns3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNS4  ns3  nbb vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6

* START-UP OUTPUT
* x4 in unit devices, 2 uA a side at rest: brings vg up within a few us of the bias
* Both sides are cut at their sources together when the timer ends, so that no imbalance
* reaches vg.
XPO1  vgo  pcd pfs vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPO2  vgo  pcd pfs vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPO3  vgo  pcd pfs vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XPO4  vgo  pcd pfs vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
XNOC  vgo  ib  nco vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNO1  nco  nbb nfs vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNO2  nco  nbb nfs vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNO3  nco  nbb nfs vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNO4  nco  nbb nfs vss sky130_fd_pr__nfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
* regular VT and L=1: the cut output must leak far less than the slow output's 125 nA at 125 C
* (L=0.15 leaked enough at ff_1v9_125 to lift root 14 mV)
XPFS  pfs  fstb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNFS  nfs  fst  vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* START-UP TIMER
* 24 nA (XPB / 42) into 1.5 pF crosses the inverter 30 to 65 us after vg is up
* the ramp is held at vss while vg is under about vdd / 2 (not up yet on a slow vdd ramp, or
* lost in a supply dip), so that the start-up output is cut only once vg is up; long inverter
* devices on vg, whose through-current at rest (VSG 0.2 to 0.4 V) is subthreshold
XIRP  vgl  vg  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN  vgl  vg  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRST  rmp  vgl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPTM  rmp  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTM  rmp  vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27
* long first inverter: little through-current while the ramp crosses it
XI1P  tm1  rmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N  tm1  rmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P  fstb tm1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N  fstb tm1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI3P  fst  fstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N  fst  fstb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* loop-gain probe (0 V, 0 A; benches/biasloop.sp): driver output vgo to the gate line vg
Vlp_vg vgo vg DC 0
Ilp_vg 0 vg DC 0
.ends elver_vi
