.subckt thistle_bias vdd vss pd ibias

* POWER-DOWN INVERTER
xpdinvp pdb pd vdd vdd sg13_hv_pmos w=0.5u l=1u    ; vdd across it in power-down
xpdinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=1u    ; full-swing gate

* PMOS MIRROR
xmp1 ng pg vdd vdd sg13_hv_pmos w=8u l=4u    ; long for output resistance, strong inversion for matching
xmp2 pg pg vdd vdd sg13_hv_pmos w=8u l=4u    ; mirror diode, same as xmp1
xmout ibias pg vdd vdd sg13_hv_pmos w=8u l=4u    ; 1:1 copy into the buffer

* NMOS PAIR AND RESISTOR
xmn1 ng1 ng rbot vss sg13_hv_nmos w=80u l=1u ng=8    ; weak inversion at 5 uA
xmn2 nd2 ng rtop vss sg13_hv_nmos w=80u l=1u ng=8 m=8    ; ratio 8 to xmn1, ln(8) sets the PTAT drop
xres rtop rbot vss rppd w=1u l=48u    ; 12.4 kOhm at tt, centres the corner spread on 4.65 uA
xfoot rbot pdb vss vss sg13_hv_nmos w=20u l=1u    ; shared by both sources, so its drop cancels

* CASCODES
* Hold both pair drains near 0.3 V so that the pair current stops following vdd through xmn2's drain.
xmpc nc pg vdd vdd sg13_hv_pmos w=2u l=4u    ; quarter of the mirror unit, feeds the cascode bias
xncb nc nc vss vss sg13_hv_nmos w=1u l=8u    ; strong inversion, sets nc near 1.05 V
xnc1 ng nc ng1 vss sg13_hv_nmos w=20u l=1u ng=2    ; wide for a low gate drive, leaves xmn1 0.25 V at ss_cold
xnc2 pg nc nd2 vss sg13_hv_nmos w=20u l=1u ng=2    ; same as xnc1

* POWER-DOWN SWITCHES
xpdp pg pdb vdd vdd sg13_hv_pmos w=1u l=1u    ; pulls the PMOS gates to vdd
xpdn ng pd vss vss sg13_hv_nmos w=1u l=1u    ; pulls the NMOS gates to vss

* START-UP
* The hold stack sinks a fixed 0.5 uA or so, which sets the live threshold. Keep it static, since a
* latched detector also admits a dead loop with the kick off as a DC solution.
xsense sense pg vdd vdd sg13_hv_pmos w=16u l=4u    ; twice the mirror unit, beats the hold stack once the loop runs
xhold1 sense pdb hold1 vss sg13_hv_nmos w=0.3u l=50u    ; long and narrow for a small residual current
xhold2 hold1 pdb hold2 vss sg13_hv_nmos w=0.3u l=50u
xhold3 hold2 pdb hold3 vss sg13_hv_nmos w=0.3u l=50u
xhold4 hold3 pdb vss vss sg13_hv_nmos w=0.3u l=50u
xnorp1 normid sense vdd vdd sg13_hv_pmos w=0.5u l=1u
xnorp2 kick pd normid vdd sg13_hv_pmos w=0.5u l=1u    ; vdd across it in power-down
xnorn1 kick sense vss vss sg13_hv_nmos w=0.5u l=1u
xnorn2 kick pd vss vss sg13_hv_nmos w=0.5u l=1u
xkick pg kick vss vss sg13_hv_nmos w=0.5u l=2u    ; pulls the PMOS gates down until sense rises

* ESTIMATED WIRING
* Plain capacitors stand in for the routes until the block is drawn.
cwng ng vss 5f
cwpg pg vss 5f
cwrtop rtop vss 3f
cwrbot rbot vss 3f
cwnc nc vss 3f
cwng1 ng1 vss 2f
cwnd2 nd2 vss 3f
cwsense sense vss 2f
cwkick kick vss 2f
cwpdb pdb vss 2f
cwibias ibias vss 5f

.ends
