* ==============================================================================
* mssda_trim_dac.spice    Five-bit PMOS current DAC for tier 2
* ==============================================================================

.subckt mssda_trim_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGP I2 VCC VSS

* ------------------------------------------------------------------------------
* Fixed units
* ------------------------------------------------------------------------------
* A unit is one finger of the bias block's reference devices, so it carries
* IREF/12 by finger count (8.33 uA at 27 C). With I2 near 0.9 V every unit
* keeps 1.4 V across it at 2.375 V against Vdsat 0.30 V.

XF01    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF02    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF03    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF04    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF05    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF06    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF07    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF08    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF09    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF10    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF11    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF12    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF13    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF14    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF15    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF16    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF17    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF18    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF19    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF20    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF21    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF22    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF23    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF24    I2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ------------------------------------------------------------------------------
* Binary bits
* ------------------------------------------------------------------------------
* A high pin turns on the switch into I2, and its inverter turns on the dump
* switch to VSS otherwise, so every unit conducts at every code. The NMOS
* switches are 1 um wide a unit and drop about 60 mV at code 31, slow_hot.

* Bit 4, 16 units
XU4_01  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_02  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_03  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_04  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_05  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_06  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_07  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_08  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_09  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_10  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_11  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_12  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_13  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_14  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_15  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU4_16  D4   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS4ON   D4   TRIM4  I2   VSS  sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS4OFF  D4   N4     VSS  VSS  sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XI4P    N4   TRIM4  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N    N4   TRIM4  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 3, 8 units
XU3_01  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_02  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_03  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_04  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_05  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_06  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_07  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU3_08  D3   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS3ON   D3   TRIM3  I2   VSS  sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS3OFF  D3   N3     VSS  VSS  sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XI3P    N3   TRIM3  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N    N3   TRIM3  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 2, 4 units
XU2_01  D2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU2_02  D2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU2_03  D2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU2_04  D2   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS2ON   D2   TRIM2  I2   VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2OFF  D2   N2     VSS  VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI2P    N2   TRIM2  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N    N2   TRIM2  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 1, 2 units
XU1_01  D1   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XU1_02  D1   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS1ON   D1   TRIM1  I2   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1OFF  D1   N1     VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1P    N1   TRIM1  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N    N1   TRIM1  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 0, 1 unit
XU0_01  D0   VGP    VCC  VCC  sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS0ON   D0   TRIM0  I2   VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0OFF  D0   N0     VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0P    N0   TRIM0  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N    N0   TRIM0  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends mssda_trim_dac
