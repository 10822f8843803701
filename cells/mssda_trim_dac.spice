* ==============================================================================
* mssda_trim_dac.spice    Five-bit PMOS current DAC for tier 2
* ==============================================================================

.subckt mssda_trim_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VGP I2 VCC VSS

* ------------------------------------------------------------------------------
* Fixed units
* ------------------------------------------------------------------------------
* A unit is four fingers of the bias block's reference devices, so it carries
* IREF/3 by finger count (33.3 uA at 27 C). Ten fixed units put the log centre
* of the code range near code 10 (mssda.sizing).

XF01    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF02    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF03    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF04    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF05    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF06    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF07    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF08    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF09    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XF10    I2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* ------------------------------------------------------------------------------
* Binary bits
* ------------------------------------------------------------------------------
* A high pin turns on the switch into I2, and its inverter turns on the dump
* switch to VSS otherwise, so every unit conducts at every code. The NMOS
* switches are 4 um wide a unit.

* Bit 4, 16 units
XU4_01  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_02  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_03  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_04  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_05  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_06  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_07  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_08  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_09  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_10  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_11  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_12  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_13  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_14  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_15  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU4_16  D4   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS4ON   D4   TRIM4  I2   VSS  sg13_hv_nmos w=64u l=0.5u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XS4OFF  D4   N4     VSS  VSS  sg13_hv_nmos w=64u l=0.5u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XI4P    N4   TRIM4  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N    N4   TRIM4  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 3, 8 units
XU3_01  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_02  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_03  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_04  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_05  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_06  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_07  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU3_08  D3   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS3ON   D3   TRIM3  I2   VSS  sg13_hv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XS3OFF  D3   N3     VSS  VSS  sg13_hv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XI3P    N3   TRIM3  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N    N3   TRIM3  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 2, 4 units
XU2_01  D2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU2_02  D2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU2_03  D2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU2_04  D2   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS2ON   D2   TRIM2  I2   VSS  sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS2OFF  D2   N2     VSS  VSS  sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XI2P    N2   TRIM2  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N    N2   TRIM2  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 1, 2 units
XU1_01  D1   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XU1_02  D1   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS1ON   D1   TRIM1  I2   VSS  sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1OFF  D1   N1     VSS  VSS  sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XI1P    N1   TRIM1  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N    N1   TRIM1  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bit 0, 1 unit
XU0_01  D0   VGP    VCC  VCC  sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS0ON   D0   TRIM0  I2   VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS0OFF  D0   N0     VSS  VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI0P    N0   TRIM0  VCC  VCC  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N    N0   TRIM0  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends mssda_trim_dac
