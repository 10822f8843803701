* ==============================================================================
* mssda_bias.spice    PTAT bias: IREF mirror, tier feeds and their bypasses
* ==============================================================================
* Every cap_cmim has its bottom plate (MINUS) on a supply, so its substrate
* parasitic needs no estimate.

.subckt mssda_bias IREF I2 VB1 VB2 VGP VCC VSS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* Every PMOS source here and in the DAC is built from fingers of 6 um by 2 um,
* each carrying IREF/12 = 8.33 uA at 1.39 uA/um, gm/ID 4.4 /V and Vdsat
* 0.30 V (pmos table, L = 2 um). The diode has 12 fingers.

XMD1   IREF  IREF  VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XMD2   IREF  IREF  VCC  VCC  sg13_hv_pmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* VGP filter, 20 kohm and 1.35 pF
XRF    IREF  VGP   VSS       rppd w=0.5u l=39.11u b=0
XCF    VGP   VCC             cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* I1, 27 devices of 100 uA
* ------------------------------------------------------------------------------

XMC01  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC02  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC03  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC04  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC05  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC06  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC07  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC08  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC09  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC10  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC11  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC12  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC13  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC14  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC15  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC16  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC17  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC18  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC19  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC20  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC21  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC22  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC23  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC24  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC25  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC26  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XMC27  VB1   VGP   VCC  VCC  sg13_hv_pmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* ------------------------------------------------------------------------------
* VB1, feed of Qr1 in the input-tier cell
* ------------------------------------------------------------------------------

* VB1 bypass, 16.2 pF. VB1 is the AC return of the input termination.
XCB1A  VB1   VSS             cap_cmim w=60u l=60u
XCB1B  VB1   VSS             cap_cmim w=60u l=60u
XCB1C  VB1   VSS             cap_cmim w=60u l=60u

* ------------------------------------------------------------------------------
* VB2, feed of Qr2 in the output-tier cell
* ------------------------------------------------------------------------------
* The feed resistor carries I2 alone and keeps the DAC output a net of its own.

XRI2   I2    VB2   VSS       rppd w=2u l=0.5u b=0

* VB2 bypass, 2.4 pF
XCB2   VB2   VSS             cap_cmim w=40u l=40u

.ends mssda_bias
