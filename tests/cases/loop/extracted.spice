* A flat netlist in the form that Magic extracts with rc parasitics: devices renumbered, the diode MR
* with its pg diffusion listed as source, gates on the pieces pg__1 and pg__2, and a start-up switch
* with its source on a pg piece. Hand-written for the loop probe's tests.
.subckt bandgap VDD VSS VREF
X0 VDD pg pg VDD sg13_hv_pmos w=9.54u l=10u ng=1
X1 x pg__1 VDD VDD sg13_hv_pmos w=9.54u l=10u ng=1
X2 VDD pg__2 y VDD sg13_hv_pmos w=9.54u l=10u ng=1
X3 VREF pg__2 VDD VDD sg13_hv_pmos w=9.54u l=10u ng=1
X4 VSS s pg__1 VDD sg13_hv_pmos w=2u l=1u ng=1
X5 pg o1 VSS VSS sg13_hv_nmos w=24.65u l=10u ng=3
X6 tail pg VDD VDD sg13_lv_pmos w=1u l=1u
R0 pg pg__1 12.5
R1 pg__1 pg__2 8.1
C0 pg__2 VSS 1.2f
.ends bandgap
