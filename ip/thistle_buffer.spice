.subckt thistle_buffer vdd vss inp fb out pd ibias

* POWER-DOWN INVERTER
Xinvp pdb pd vdd vdd sg13_hv_pmos w=0.5u l=1u        ; minimum width, long since it holds vdd in power-down
Xinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=1u        ; minimum width, long for leakage in active mode

* BIAS
Xbiasn ibias ibias vss vss sg13_hv_nmos w=4u l=4u    ; diode for the 5 uA from ibias, long for matching
Xbiasm pbias ibias vss vss sg13_hv_nmos w=4u l=4u    ; 1:1 copy into the PMOS reference, holds vdd in power-down
Xbiasp pbias pbias vdd vdd sg13_hv_pmos w=10u l=2u   ; PMOS reference unit for tail, load and cascode bias
Xcascp cascode pbias vdd vdd sg13_hv_pmos w=10u l=2u ; one unit, 5 uA into the cascode bias diode
Xcascn cascode cascode vss vss sg13_hv_nmos w=4.5u l=5u ; narrow diode, leaves about 50 mV above Vdsat on mirror and cascode at every corner

* INPUT STAGE
Xtail tail pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; two units as one device, 10 uA, 0.5 V of Vds left at 1.19 V input and 3.0 V
Xinn mirror fb tail well sg13_hv_pmos w=60u l=3u ng=6 ; small gate, so the Vsg step between slewing and balance kicks little charge into the ladder, body effect from the well lifts the tail for headroom at 9 mV input
Xinp first inp tail well sg13_hv_pmos w=60u l=3u ng=6 ; matched to Xinn
Xmirrord mirrorlow mirror vss vss sg13_hv_nmos w=24u l=8u ; long L keeps flicker low, W/L 3 keeps Vdsat near 0.2 V
Xmirrorf firstlow mirror vss vss sg13_hv_nmos w=24u l=8u  ; matched to Xmirrord
Xcascd mirror cascode mirrorlow vss sg13_hv_nmos w=40u l=1u ; weak inversion for a low Vdsat, holds the mirror drains equal
Xcascf first cascode firstlow vss sg13_hv_nmos w=40u l=1u   ; matched to Xcascd, lifts the first stage over 60 dB

* OUTPUT STAGE
Xload out pbias vdd vdd sg13_hv_pmos w=120u l=2u ng=12 ; twelve units as one device, 60 uA, so Xdrive stays on while out slews at the tail's rate
Xdrive out first vss vss sg13_hv_nmos w=200u l=0.6u ng=10 ; W/L 333 keeps 60 uA near threshold and gain at 9 mV drain

* COMPENSATION
Xzero first comp vss rppd w=1u l=19.2u               ; about 5 kOhm, well above 1/gm of Xdrive, zero moves into the left half-plane
Xmiller comp out cap_cmim w=52u l=52u                ; about 4 pF, sets about 2.2 MHz unity gain with Xinp

* INPUT WELL
* The pair's well is fed from vdd through a low-pass filter. Its gate-to-well
* capacitance and body effect otherwise carry vdd ripple into the ladder node,
* whose source resistance is 24 kOhm. The well draws only junction leakage.
Xwellres well vdd vss rhigh w=0.5u l=184u            ; about 500 kOhm, with Xwellcap a 40 kHz pole
Xwellcap well vss cap_cmim w=73.5u l=73.5u           ; about 8 pF, halves the well's dip when the pair wakes

* POWER-DOWN SWITCHES
Xpdbias pbias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.6u ; PMOS gates to vdd
Xpdref ibias pd vss vss sg13_hv_nmos w=0.5u l=0.6u   ; reference gate to vss
Xpdcascode cascode pd vss vss sg13_hv_nmos w=0.5u l=0.6u ; cascode gates to vss
* Hold the output gate high, so that Xdrive holds out low and the Miller loop
* slews it up at release with Xdrive on throughout. An NMOS follower lifts
* first to about 2.6 V and the pair's tail with it, not to vdd, since the
* tail's fall at release couples into the filtered well and its recovery
* shows at the ladder node. No mirror gate is pulled down, since that would
* draw current from first through Xinp and Xinn.
Xpdfirst vdd pd first vss sg13_hv_nmos w=0.5u l=0.6u ; output gate to pd less a threshold
Xpdout out pd vss vss sg13_hv_nmos w=2u l=0.6u       ; discharges 10 pF in well under 1 us

.ends thistle_buffer
