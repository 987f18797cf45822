* SWITCH DRIVER
* Each side turns off on a strong pull-down and on through a weak pull-up,
* so its gate falls below threshold before the other side's rises past it,
* with no loop for a DC sweep to settle. Every device has vdd across it in
* one state or in power-down, so all are at L = 1 um.
.subckt thistle_core_driver vdd vss in pdb ref_on ref_onb ground_on ground_onb

* ground request
xn1 ground_request in request_stack vss sg13_hv_nmos w=1u l=1u      ; nand with pdb, so power-down sends the leg to vss
xn2 request_stack pdb vss vss sg13_hv_nmos w=1u l=1u                ; matches xn1 in the stack
xp1 ground_request in vdd vdd sg13_hv_pmos w=1.45u l=1u             ; sets a falling bit's delay equal to a rising bit's
xp2 ground_request pdb vdd vdd sg13_hv_pmos w=0.5u l=1u             ; power-down only
xn3 ref_request ground_request vss vss sg13_hv_nmos w=0.5u l=1u     ; minimum, only the next pull-up waits on its rise
xp3 ref_request ground_request vdd vdd sg13_hv_pmos w=4u l=1u       ; raises ref_request fast, so the vss side lets go early

* vref side
xn4 ref_on ground_request vss vss sg13_hv_nmos w=6u l=1u            ; drops 0.6 pF of vref-side gate in about 1 ns
xp4 ref_on ground_request vdd vdd sg13_hv_pmos w=1u l=1u            ; weak, the vref side makes after the vss side breaks
xn6 ref_onb ref_on vss vss sg13_hv_nmos w=0.5u l=1u                 ; PMOS half follows, no edge waits on it
xp6 ref_onb ref_on vdd vdd sg13_hv_pmos w=1u l=1u

* vss side
xn5 ground_on ref_request vss vss sg13_hv_nmos w=6u l=1u            ; drops 0.3 pF of vss-side gate in under 1 ns
xp5 ground_on ref_request vdd vdd sg13_hv_pmos w=1u l=1u            ; weak, the vss side makes after the vref side breaks
xn7 ground_onb ground_on vss vss sg13_hv_nmos w=0.5u l=1u           ; PMOS half follows, no edge waits on it
xp7 ground_onb ground_on vdd vdd sg13_hv_pmos w=1u l=1u
.ends thistle_core_driver

* BIT SWITCH
* The NMOS carries the leg at vref = 1.2 V; the PMOS halves of the gates take
* over only for a reference above about 1.8 V. Each side has its own gate pair.
.subckt thistle_core_switch vdd vss ref ground node ref_on ref_onb ground_on ground_onb
xn1 ref ref_on node vss sg13_hv_nmos w=180u l=0.6u ng=36     ; under 24 ohm at 3.0 V and -40 C with 1.8 V of drive
xp1 ref ref_onb node vdd sg13_hv_pmos w=10u l=0.6u ng=2
xn2 node ground_on ground vss sg13_hv_nmos w=100u l=0.6u ng=20 ; within 5 ohm of the vref side at every corner
xp2 node ground_onb ground vdd sg13_hv_pmos w=10u l=0.6u ng=2
.ends thistle_core_switch

* TRIM SWITCH
* Selects the leg's switch node or vss for one calibration bit, under 1% of the 8R leg.
.subckt thistle_core_trim_switch vdd vss ref node on onb
xn1 ref on node vss sg13_hv_nmos w=4u l=0.6u
xp1 ref onb node vdd sg13_hv_pmos w=2u l=0.6u
xn2 node onb vss vss sg13_hv_nmos w=2u l=0.6u
xp2 node on vss vdd sg13_hv_pmos w=2u l=0.6u
.ends thistle_core_trim_switch

* CALIBRATION LADDER
* 5-bit R-2R in 4R units (96 kOhm), referenced to its leg's switch node, so
* its output is word/32 of that node and follows the bit. The trim pins are
* static and drive the switch gates directly, and power-down needs no gating
* here because the reference node itself is then at vss.
.subckt thistle_core_trim vdd vss ref out t0 t1 t2 t3 t4
xn0 tb0 t0 vss vss sg13_hv_nmos w=0.5u l=1u      ; inverters for the complementary gates, leakage-limited
xp0 tb0 t0 vdd vdd sg13_hv_pmos w=1u l=1u
xn1 tb1 t1 vss vss sg13_hv_nmos w=0.5u l=1u
xp1 tb1 t1 vdd vdd sg13_hv_pmos w=1u l=1u
xn2 tb2 t2 vss vss sg13_hv_nmos w=0.5u l=1u
xp2 tb2 t2 vdd vdd sg13_hv_pmos w=1u l=1u
xn3 tb3 t3 vss vss sg13_hv_nmos w=0.5u l=1u
xp3 tb3 t3 vdd vdd sg13_hv_pmos w=1u l=1u
xn4 tb4 t4 vss vss sg13_hv_nmos w=0.5u l=1u
xp4 tb4 t4 vdd vdd sg13_hv_pmos w=1u l=1u

xswitch0 vdd vss ref s0 t0 tb0 thistle_core_trim_switch
xswitch1 vdd vss ref s1 t1 tb1 thistle_core_trim_switch
xswitch2 vdd vss ref s2 t2 tb2 thistle_core_trim_switch
xswitch3 vdd vss ref s3 t3 tb3 thistle_core_trim_switch
xswitch4 vdd vss ref s4 t4 tb4 thistle_core_trim_switch
xdummy vdd vss ref st vss vdd thistle_core_trim_switch   ; termination switch, always to vss

* 2R legs as two units each
xrt1 st ht vss rppd w=0.5u l=94.02u b=1
xrt2 ht q0 vss rppd w=0.5u l=94.02u b=1
xrl0a s0 h0 vss rppd w=0.5u l=94.02u b=1
xrl0b h0 q0 vss rppd w=0.5u l=94.02u b=1
xrl1a s1 h1 vss rppd w=0.5u l=94.02u b=1
xrl1b h1 q1 vss rppd w=0.5u l=94.02u b=1
xrl2a s2 h2 vss rppd w=0.5u l=94.02u b=1
xrl2b h2 q2 vss rppd w=0.5u l=94.02u b=1
xrl3a s3 h3 vss rppd w=0.5u l=94.02u b=1
xrl3b h3 q3 vss rppd w=0.5u l=94.02u b=1
xrl4a s4 h4 vss rppd w=0.5u l=94.02u b=1
xrl4b h4 out vss rppd w=0.5u l=94.02u b=1

* series units
xrs0 q0 q1 vss rppd w=0.5u l=94.02u b=1
xrs1 q1 q2 vss rppd w=0.5u l=94.02u b=1
xrs2 q2 q3 vss rppd w=0.5u l=94.02u b=1
xrs3 q3 out vss rppd w=0.5u l=94.02u b=1

.ends thistle_core_trim

* CORE
.subckt thistle_core vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4

* drivers
xpdn pdb pd vss vss sg13_hv_nmos w=1u l=1u        ; shared pd inverter, leakage-limited
xpdp pdb pd vdd vdd sg13_hv_pmos w=2u l=1u
xdrive0 vdd vss code0 pdb ref_on0 ref_onb0 ground_on0 ground_onb0 thistle_core_driver
xdrive1 vdd vss code1 pdb ref_on1 ref_onb1 ground_on1 ground_onb1 thistle_core_driver
xdrive2 vdd vss code2 pdb ref_on2 ref_onb2 ground_on2 ground_onb2 thistle_core_driver
xdrive3 vdd vss code3 pdb ref_on3 ref_onb3 ground_on3 ground_onb3 thistle_core_driver
xdrive4 vdd vss code4 pdb ref_on4 ref_onb4 ground_on4 ground_onb4 thistle_core_driver
xdrive5 vdd vss code5 pdb ref_on5 ref_onb5 ground_on5 ground_onb5 thistle_core_driver
xdrive6 vdd vss code6 pdb ref_on6 ref_onb6 ground_on6 ground_onb6 thistle_core_driver
xdrive7 vdd vss code7 pdb ref_on7 ref_onb7 ground_on7 ground_onb7 thistle_core_driver
xdrive8 vdd vss code8 pdb ref_on8 ref_onb8 ground_on8 ground_onb8 thistle_core_driver
xdrive9 vdd vss code9 pdb ref_on9 ref_onb9 ground_on9 ground_onb9 thistle_core_driver

* bit switches
* vref and the ladder's vss reach every switch on star routes. Benches put the
* layout's shared route resistances in series with those two pins.
xswitch0 vdd vss vref vss s0 ref_on0 ref_onb0 ground_on0 ground_onb0 thistle_core_switch
xswitch1 vdd vss vref vss s1 ref_on1 ref_onb1 ground_on1 ground_onb1 thistle_core_switch
xswitch2 vdd vss vref vss s2 ref_on2 ref_onb2 ground_on2 ground_onb2 thistle_core_switch
xswitch3 vdd vss vref vss s3 ref_on3 ref_onb3 ground_on3 ground_onb3 thistle_core_switch
xswitch4 vdd vss vref vss s4 ref_on4 ref_onb4 ground_on4 ground_onb4 thistle_core_switch
xswitch5 vdd vss vref vss s5 ref_on5 ref_onb5 ground_on5 ground_onb5 thistle_core_switch
xswitch6 vdd vss vref vss s6 ref_on6 ref_onb6 ground_on6 ground_onb6 thistle_core_switch
xswitch7 vdd vss vref vss s7 ref_on7 ref_onb7 ground_on7 ground_onb7 thistle_core_switch
xswitch8 vdd vss vref vss s8 ref_on8 ref_onb8 ground_on8 ground_onb8 thistle_core_switch
xswitch9 vdd vss vref vss s9 ref_on9 ref_onb9 ground_on9 ground_onb9 thistle_core_switch
xdummy vdd vss vref vss st vss vdd vdd vss thistle_core_switch   ; termination switch, always to vss

* MAIN LADDER
* Every length comes from scripts/ladder_lengths.tcl (make lengths), a nodal
* solution of the whole array with the kit's rppd length formula and heads.
* R is one unit, w = 1 um for 0.2% matching at a quarter of the w = 2 um area.
xrt1 st ht vss rppd w=1u l=93.145u
xrt2 ht n0 vss rppd w=1u l=93.145u
xrl0a s0 h0 vss rppd w=1u l=93.145u
xrl0b h0 n0 vss rppd w=1u l=93.145u
xrl1a s1 h1 vss rppd w=1u l=93.145u
xrl1b h1 n1 vss rppd w=1u l=93.145u
xrl2a s2 h2 vss rppd w=1u l=93.145u
xrl2b h2 n2 vss rppd w=1u l=93.145u
xrl3a s3 h3 vss rppd w=1u l=93.145u
xrl3b h3 n3 vss rppd w=1u l=93.145u
xrl4a s4 h4 vss rppd w=1u l=93.145u
xrl4b h4 n4 vss rppd w=1u l=93.145u
xrl5a s5 h5 vss rppd w=1u l=93.145u
xrl5b h5 n5 vss rppd w=1u l=93.145u

* trimmed legs, split at their midpoints
xrl6a s6 m6 vss rppd w=1u l=93.145u
xrl6b m6 n6 vss rppd w=1u l=93.145u
xrl7a s7 m7 vss rppd w=1u l=93.145u
xrl7b m7 n7 vss rppd w=1u l=93.145u
xrl8a s8 m8 vss rppd w=1u l=93.145u
xrl8b m8 n8 vss rppd w=1u l=93.145u
xrl9a s9 m9 vss rppd w=1u l=93.145u
xrl9b m9 ladder vss rppd w=1u l=93.145u

* series resistors
* Those above nodes 6, 7 and 8 are shortened to absorb the trimmed legs'
* extra conductance, so that every bit is binary at word 16.
xrs0 n0 n1 vss rppd w=1u l=93.145u
xrs1 n1 n2 vss rppd w=1u l=93.145u
xrs2 n2 n3 vss rppd w=1u l=93.145u
xrs3 n3 n4 vss rppd w=1u l=93.145u
xrs4 n4 n5 vss rppd w=1u l=93.145u
xrs5 n5 n6 vss rppd w=1u l=93.145u
xrs6 n6 n7 vss rppd w=1u l=90.225u
xrs7 n7 n8 vss rppd w=1u l=90.225u
xrs8 n8 ladder vss rppd w=1u l=90.97u

* CALIBRATION
* Rx = attenuator + 4R ladder output = 7R, 15R, 31R, 63R for a 0.25 LSB step;
* the attenuators carry no precision, so w = 0.5 um and folded.
xtrim6 vdd vss s6 c6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 thistle_core_trim
xtrim7 vdd vss s7 c7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 thistle_core_trim
xtrim8 vdd vss s8 c8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 thistle_core_trim
xtrim9 vdd vss s9 c9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core_trim
xra6 c6 m6 vss rppd w=0.5u l=70.39u b=1             ; 3R
xra7 c7 m7 vss rppd w=0.5u l=86u b=5                ; 11R
xra8 c8 m8 vss rppd w=0.5u l=90.455u b=13           ; 27R
xra9 c9 m9 vss rppd w=0.5u l=92.235u b=29           ; 59R
.ends thistle_core
