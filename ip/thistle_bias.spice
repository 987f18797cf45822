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
xmn2 nd2 ng rtop vss sg13_hv_nmos w=640u l=1u ng=64    ; ratio 8 to xmn1 as one device, ln(8) sets the PTAT drop
xres rtop rbot vss rppd w=1u l=48u    ; 12.4 kOhm at tt, centres the corner spread on 4.65 uA
xfoot rbot pdb vss vss sg13_hv_nmos w=20u l=1u    ; shared by both sources, so its drop cancels

* CASCODES
* Hold both pair drains near 0.4 V so that the pair current stops following vdd through xmn2's drain.
* The cascode gate takes a trickle of its own, not a copy of the loop current, since a copy
* gave the loop a second low-current state and a fold that stopped gmin stepping.
xmpcswitch ncsource pd vdd vdd sg13_hv_pmos w=0.5u l=1u    ; small gate, so the pd edge does not pull nc below vss
xmpc nc vss ncsource vdd sg13_hv_pmos w=0.5u l=20u    ; trickle of a few uA charges nc before the kick ends
xncb nc nc vss vss sg13_hv_nmos w=2.5u l=16u    ; five times wider for five times the trickle, nc stays near 1.1 V
xnc1 ng nc ng1 vss sg13_hv_nmos w=20u l=1u ng=2    ; wide for a low gate drive, leaves xmn1 at least 0.34 V
xnc2 pg nc nd2 vss sg13_hv_nmos w=20u l=1u ng=2    ; same as xnc1

* POWER-DOWN SWITCHES
xpdp pg pdb vdd vdd sg13_hv_pmos w=1u l=1u    ; pulls the PMOS gates to vdd
xpdn ng pd vss vss sg13_hv_nmos w=1u l=1u    ; pulls the NMOS gates to vss

* START-UP
* A weak always-on pull-up holds node kick high while the loop is dead, and a
* copy of the pair's gate pulls it to a few mV once current flows. Both
* states put one device in triode, so the DC equations stay well conditioned.
xpullswitch kicksource pd vdd vdd sg13_hv_pmos w=0.5u l=1u    ; small gate, so the pd edge does not pull kick below vss
xpull kick vss kicksource vdd sg13_hv_pmos w=0.5u l=100u    ; under 1 uA of trickle at every corner
xdetect kick ng vss vss sg13_hv_nmos w=80u l=1u ng=8    ; copy of xmn1, sinks the bias current against the trickle
xkickoff kick pd vss vss sg13_hv_nmos w=0.5u l=1u    ; holds kick low in power-down
xkick pg kick vss vss sg13_hv_nmos w=0.5u l=2u    ; pulls the PMOS gates down until ng rises

.ends
