* ==============================================================================
* mssda_bias.spice    PTAT bias mirrors for both tiers
* ==============================================================================
* Every cap_cmim has its bottom plate (MINUS) on a supply, so its substrate
* parasitic needs no estimate.

.subckt mssda_bias IREF I2 VB1 VB2 VGP VCC VSS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* Every PMOS source here and in the DAC is built from one finger of 6 um by
* 2 um, carrying IREF/12 = 8.33 uA at 1.39 uA/um, gm/ID 4.4 /V and Vdsat 0.30 V
* (pmos table, L = 2 um). The diode and each I1 device have 6 fingers.

XMD1   IREF  IREF  VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMD2   IREF  IREF  VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* VGP filter, 20 kohm and 1.35 pF
XRF    IREF  VGP   VSS       rppd w=0.5u l=39.11u b=0
XCF    VGP   VCC             cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* I1, 29 devices of 50 uA
* ------------------------------------------------------------------------------
* One device short of 15 x IREF. Q1 sits near 1.2 V against 0.83 V on Qr1, so
* self-heating (3.6 %) and Early effect (1.4 %) lift Ic1 above twice I1.

XMC01  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC02  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC03  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC04  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC05  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC06  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC07  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC08  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC09  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC10  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC11  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC12  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC13  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC14  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC15  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC16  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC17  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC18  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC19  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC20  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC21  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC22  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC23  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC24  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC25  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC26  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC27  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC28  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMC29  VB1   VGP   VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* ------------------------------------------------------------------------------
* Qr1, tier-1 reference
* ------------------------------------------------------------------------------
* 200 ohm is Rtin x 8/4, so the base currents of Q1 and Qr1 drop equal
* voltages.

XRB1   VB1   BR1   VSS       rppd w=2u l=1.28u b=0
XQR101 VB1   BR1   VSS  VSS  npn13G2 Nx=1
XQR102 VB1   BR1   VSS  VSS  npn13G2 Nx=1
XQR103 VB1   BR1   VSS  VSS  npn13G2 Nx=1
XQR104 VB1   BR1   VSS  VSS  npn13G2 Nx=1

* VB1 bypass, 16.2 pF
* VB1 is the AC return of the input termination. With Qr1 in parallel it
* stays near 9 ohm at 1 GHz (3 ohm of it real) and 1 ohm at 10 GHz.
XCB1A  VB1   VSS             cap_cmim w=60u l=60u
XCB1B  VB1   VSS             cap_cmim w=60u l=60u
XCB1C  VB1   VSS             cap_cmim w=60u l=60u

* ------------------------------------------------------------------------------
* Qr2, tier-2 reference
* ------------------------------------------------------------------------------
* 5 kohm is RB2 x 10/4. The 100 ohm feed carries I2 alone, so it keeps the
* DAC output a net of its own without entering the mirror ratio.

XRI2   I2    VB2   VSS       rppd w=2u l=0.5u b=0
XRB2   VB2   BR2   VSS       rppd w=1u l=19.19u b=0
XQR201 VB2   BR2   VSS  VSS  npn13G2 Nx=1
XQR202 VB2   BR2   VSS  VSS  npn13G2 Nx=1
XQR203 VB2   BR2   VSS  VSS  npn13G2 Nx=1
XQR204 VB2   BR2   VSS  VSS  npn13G2 Nx=1

* VB2 bypass, 2.4 pF
XCB2   VB2   VSS             cap_cmim w=40u l=40u

.ends mssda_bias
