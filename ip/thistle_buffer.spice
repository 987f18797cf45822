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
Xinn mirror fb tail vdd sg13_hv_pmos w=100u l=4u ng=10  ; 400 um2 for flicker noise, bulk at vdd keeps 0.6 V of Vds at 9 mV input
Xinp first inp tail vdd sg13_hv_pmos w=100u l=4u ng=10   ; matched to Xinn
Xmirrord mirrorlow mirror vss vss sg13_hv_nmos w=24u l=8u ; long L keeps flicker low, W/L 3 keeps Vdsat near 0.2 V
Xmirrorf firstlow mirror vss vss sg13_hv_nmos w=24u l=8u  ; matched to Xmirrord
Xcascd mirror cascode mirrorlow vss sg13_hv_nmos w=40u l=1u ; weak inversion for a low Vdsat, holds the mirror drains equal
Xcascf first cascode firstlow vss sg13_hv_nmos w=40u l=1u   ; matched to Xcascd, lifts the first stage over 60 dB

* OUTPUT STAGE
Xload out pbias vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ; eight units as one device, 40 uA, slews 10 pF at 4 V/us
Xdrive out first vss vss sg13_hv_nmos w=200u l=0.6u ng=10 ; W/L 333 puts 40 uA at threshold, keeps gain at 9 mV drain

* COMPENSATION
Xzero first comp vss rppd w=1u l=19.2u               ; about 5 kOhm, well above 1/gm of Xdrive, zero moves into the left half-plane
Xmiller comp out cap_cmim w=52u l=52u                ; about 4 pF, sets 2.3 MHz unity gain with Xinp

* POWER-DOWN SWITCHES
Xpdbias pbias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.6u ; PMOS gates to vdd
Xpdref ibias pd vss vss sg13_hv_nmos w=0.5u l=0.6u   ; reference gate to vss
Xpdcascode cascode pd vss vss sg13_hv_nmos w=0.5u l=0.6u ; cascode gates to vss
Xpdmirror mirror pd vss vss sg13_hv_nmos w=0.5u l=0.6u ; mirror gates to vss
Xpdfirst first pd vss vss sg13_hv_nmos w=0.5u l=0.6u ; output gate to vss, leaks as much as Xpdmirror
Xpdout out pd vss vss sg13_hv_nmos w=2u l=0.6u       ; discharges 10 pF in well under 1 us

* ESTIMATED WIRING
Cwireinp inp vss 5f
Cwirefb fb vss 5f
Cwiretail tail vss 5f
Cwiremirror mirror vss 5f
Cwiremirrorlow mirrorlow vss 2f
Cwirefirstlow firstlow vss 2f
Cwirefirst first vss 10f
Cwirecomp comp vss 5f
Cwirepbias pbias vss 5f
Cwirecascode cascode vss 5f
Cwireout out vss 10f
.ends thistle_buffer
