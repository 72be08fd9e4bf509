* tia with tia_loop_filter as 24 rppd segments a side (w 0.5 um, l 39.82 um, 494.4 kohm at tt),
* written by PYTHONPATH=. python3 tests/noise_case.py from build/netlist/tia.spice after make layout,
* where the filter is 8 segments of l 120 um; every other line is as make layout writes it

.subckt hbt_pair_2 CA BA E CB BB VCC VSS
XQ1 Q1_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 Q6_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_pair_2

.subckt hbt_split_pair_2 CA BA EA CB BB EB VCC VSS
XQ1 Q1_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 CA BA EA VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 CB BB EB VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 CB BB EB VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 CA BA EA VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 Q6_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_split_pair_2

.subckt tia_degeneration e2a e2b VSS
XR1 VSS R1_B VSS rppd w=8u l=0.9u b=0
XR2 e2a A_1 VSS rppd w=8u l=0.9u b=0
XR3 A_1 e2b VSS rppd w=8u l=0.9u b=0
XR4 VSS R4_B VSS rppd w=8u l=0.9u b=0
.ends tia_degeneration

.subckt tia_feedback OUTP INP OUTN INN VSS
XR1 VSS R1_B VSS rppd w=2u l=1.7u b=0
XR2 OUTP A_1 VSS rppd w=2u l=1.7u b=0
XR3 OUTN B_1 VSS rppd w=2u l=1.7u b=0
XR4 B_1 B_2 VSS rppd w=2u l=1.7u b=0
XR5 A_1 A_2 VSS rppd w=2u l=1.7u b=0
XR6 A_2 A_3 VSS rppd w=2u l=1.7u b=0
XR7 B_2 B_3 VSS rppd w=2u l=1.7u b=0
XR8 B_3 INN VSS rppd w=2u l=1.7u b=0
XR9 A_3 INP VSS rppd w=2u l=1.7u b=0
XR10 VSS R10_B VSS rppd w=2u l=1.7u b=0
.ends tia_feedback

.subckt tia_first_load VCC c1a c1b VSS
XR1 VSS R1_B VSS rppd w=4u l=2.15u b=0
XR2 VCC A_1 VSS rppd w=4u l=2.15u b=0
XR3 VCC B_1 VSS rppd w=4u l=2.15u b=0
XR4 B_1 c1b VSS rppd w=4u l=2.15u b=0
XR5 A_1 c1a VSS rppd w=4u l=2.15u b=0
XR6 VSS R6_B VSS rppd w=4u l=2.15u b=0
.ends tia_first_load

.subckt tia_second_load VCC OUTN OUTP VSS
XR1 VSS R1_B VSS rppd w=4u l=1.35u b=0
XR2 VCC A_1 VSS rppd w=4u l=1.35u b=0
XR3 VCC B_1 VSS rppd w=4u l=1.35u b=0
XR4 B_1 OUTP VSS rppd w=4u l=1.35u b=0
XR5 A_1 OUTN VSS rppd w=4u l=1.35u b=0
XR6 VSS R6_B VSS rppd w=4u l=1.35u b=0
.ends tia_second_load

.subckt tia_zero c1a z1a c1b z1b VSS
XR1 VSS R1_B VSS rppd w=4u l=1.6u b=0
XR2 c1a A_1 VSS rppd w=4u l=1.6u b=0
XR3 c1b B_1 VSS rppd w=4u l=1.6u b=0
XR4 B_1 z1b VSS rppd w=4u l=1.6u b=0
XR5 A_1 z1a VSS rppd w=4u l=1.6u b=0
XR6 VSS R6_B VSS rppd w=4u l=1.6u b=0
.ends tia_zero

.subckt tia_compensation z1a VCC z1b
XC1 VCC VCC cap_cmim w=4u l=4u
XC2 VCC VCC cap_cmim w=4u l=4u
XC3 VCC VCC cap_cmim w=4u l=4u
XC4 VCC VCC cap_cmim w=4u l=4u
XC5 VCC VCC cap_cmim w=4u l=4u
XC6 VCC VCC cap_cmim w=4u l=4u
XC7 VCC VCC cap_cmim w=4u l=4u
XC8 z1a VCC cap_cmim w=4u l=4u
XC9 z1b VCC cap_cmim w=4u l=4u
XC10 z1b VCC cap_cmim w=4u l=4u
XC11 z1a VCC cap_cmim w=4u l=4u
XC12 VCC VCC cap_cmim w=4u l=4u
XC13 VCC VCC cap_cmim w=4u l=4u
XC14 VCC VCC cap_cmim w=4u l=4u
XC15 VCC VCC cap_cmim w=4u l=4u
XC16 VCC VCC cap_cmim w=4u l=4u
XC17 VCC VCC cap_cmim w=4u l=4u
XC18 VCC VCC cap_cmim w=4u l=4u
.ends tia_compensation

.subckt tia_bias_resistor VCC bias VSS
XR1 VSS R1_B VSS rppd w=1u l=3.4u b=0
XR2 VCC A_1 VSS rppd w=1u l=3.4u b=0
XR3 A_1 A_2 VSS rppd w=1u l=3.4u b=0
XR4 A_2 A_3 VSS rppd w=1u l=3.4u b=0
XR5 A_3 bias VSS rppd w=1u l=3.4u b=0
XR6 VSS R6_B VSS rppd w=1u l=3.4u b=0
.ends tia_bias_resistor

.subckt tia_mirror e1 bias e2a e2b VSS
XM1 M1_D VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM2 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM3 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM4 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM5 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM6 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM7 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM8 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM9 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM10 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM11 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM12 bias bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM13 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM14 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM15 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM16 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM17 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM18 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM19 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM20 e2b bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM21 e2a bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM22 e1 bias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM23 M23_D VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
.ends tia_mirror

.subckt tia_correction DA GA loop_sp DB GB loop_sn VSS
XM1 M1_D VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 DA GA loop_sp VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3 DB GB loop_sn VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4 DB GB loop_sn VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM5 DA GA loop_sp VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM6 M6_D VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends tia_correction

.subckt tia_sense_input OUTP loop_inp OUTN loop_inn VSS
XR1 VSS R1_B VSS rppd w=0.5u l=20u b=0
XR2 OUTP A_1 VSS rppd w=0.5u l=20u b=0
XR3 OUTN B_1 VSS rppd w=0.5u l=20u b=0
XR4 B_1 loop_inn VSS rppd w=0.5u l=20u b=0
XR5 A_1 loop_inp VSS rppd w=0.5u l=20u b=0
XR6 VSS R6_B VSS rppd w=0.5u l=20u b=0
.ends tia_sense_input

.subckt tia_decoupling VCC VSS
XC1 VSS VSS cap_cmim w=10u l=10u
XC2 VSS VSS cap_cmim w=10u l=10u
XC3 VSS VSS cap_cmim w=10u l=10u
XC4 VSS VSS cap_cmim w=10u l=10u
XC5 VSS VSS cap_cmim w=10u l=10u
XC6 VSS VSS cap_cmim w=10u l=10u
XC7 VSS VSS cap_cmim w=10u l=10u
XC8 VSS VSS cap_cmim w=10u l=10u
XC9 VSS VSS cap_cmim w=10u l=10u
XC10 VSS VSS cap_cmim w=10u l=10u
XC11 VSS VSS cap_cmim w=10u l=10u
XC12 VSS VSS cap_cmim w=10u l=10u
XC13 VSS VSS cap_cmim w=10u l=10u
XC14 VCC VSS cap_cmim w=10u l=10u
XC15 VCC VSS cap_cmim w=10u l=10u
XC16 VCC VSS cap_cmim w=10u l=10u
XC17 VCC VSS cap_cmim w=10u l=10u
XC18 VCC VSS cap_cmim w=10u l=10u
XC19 VCC VSS cap_cmim w=10u l=10u
XC20 VCC VSS cap_cmim w=10u l=10u
XC21 VCC VSS cap_cmim w=10u l=10u
XC22 VCC VSS cap_cmim w=10u l=10u
XC23 VCC VSS cap_cmim w=10u l=10u
XC24 VSS VSS cap_cmim w=10u l=10u
XC25 VSS VSS cap_cmim w=10u l=10u
XC26 VCC VSS cap_cmim w=10u l=10u
XC27 VCC VSS cap_cmim w=10u l=10u
XC28 VCC VSS cap_cmim w=10u l=10u
XC29 VCC VSS cap_cmim w=10u l=10u
XC30 VCC VSS cap_cmim w=10u l=10u
XC31 VCC VSS cap_cmim w=10u l=10u
XC32 VCC VSS cap_cmim w=10u l=10u
XC33 VCC VSS cap_cmim w=10u l=10u
XC34 VCC VSS cap_cmim w=10u l=10u
XC35 VCC VSS cap_cmim w=10u l=10u
XC36 VSS VSS cap_cmim w=10u l=10u
XC37 VSS VSS cap_cmim w=10u l=10u
XC38 VCC VSS cap_cmim w=10u l=10u
XC39 VCC VSS cap_cmim w=10u l=10u
XC40 VCC VSS cap_cmim w=10u l=10u
XC41 VCC VSS cap_cmim w=10u l=10u
XC42 VCC VSS cap_cmim w=10u l=10u
XC43 VCC VSS cap_cmim w=10u l=10u
XC44 VCC VSS cap_cmim w=10u l=10u
XC45 VCC VSS cap_cmim w=10u l=10u
XC46 VCC VSS cap_cmim w=10u l=10u
XC47 VCC VSS cap_cmim w=10u l=10u
XC48 VSS VSS cap_cmim w=10u l=10u
XC49 VSS VSS cap_cmim w=10u l=10u
XC50 VCC VSS cap_cmim w=10u l=10u
XC51 VCC VSS cap_cmim w=10u l=10u
XC52 VCC VSS cap_cmim w=10u l=10u
XC53 VCC VSS cap_cmim w=10u l=10u
XC54 VCC VSS cap_cmim w=10u l=10u
XC55 VCC VSS cap_cmim w=10u l=10u
XC56 VCC VSS cap_cmim w=10u l=10u
XC57 VCC VSS cap_cmim w=10u l=10u
XC58 VCC VSS cap_cmim w=10u l=10u
XC59 VCC VSS cap_cmim w=10u l=10u
XC60 VSS VSS cap_cmim w=10u l=10u
XC61 VSS VSS cap_cmim w=10u l=10u
XC62 VCC VSS cap_cmim w=10u l=10u
XC63 VCC VSS cap_cmim w=10u l=10u
XC64 VCC VSS cap_cmim w=10u l=10u
XC65 VCC VSS cap_cmim w=10u l=10u
XC66 VCC VSS cap_cmim w=10u l=10u
XC67 VCC VSS cap_cmim w=10u l=10u
XC68 VCC VSS cap_cmim w=10u l=10u
XC69 VCC VSS cap_cmim w=10u l=10u
XC70 VCC VSS cap_cmim w=10u l=10u
XC71 VCC VSS cap_cmim w=10u l=10u
XC72 VSS VSS cap_cmim w=10u l=10u
XC73 VSS VSS cap_cmim w=10u l=10u
XC74 VCC VSS cap_cmim w=10u l=10u
XC75 VCC VSS cap_cmim w=10u l=10u
XC76 VCC VSS cap_cmim w=10u l=10u
XC77 VCC VSS cap_cmim w=10u l=10u
XC78 VCC VSS cap_cmim w=10u l=10u
XC79 VCC VSS cap_cmim w=10u l=10u
XC80 VCC VSS cap_cmim w=10u l=10u
XC81 VCC VSS cap_cmim w=10u l=10u
XC82 VCC VSS cap_cmim w=10u l=10u
XC83 VCC VSS cap_cmim w=10u l=10u
XC84 VSS VSS cap_cmim w=10u l=10u
XC85 VSS VSS cap_cmim w=10u l=10u
XC86 VSS VSS cap_cmim w=10u l=10u
XC87 VSS VSS cap_cmim w=10u l=10u
XC88 VSS VSS cap_cmim w=10u l=10u
XC89 VSS VSS cap_cmim w=10u l=10u
XC90 VSS VSS cap_cmim w=10u l=10u
XC91 VSS VSS cap_cmim w=10u l=10u
XC92 VSS VSS cap_cmim w=10u l=10u
XC93 VSS VSS cap_cmim w=10u l=10u
XC94 VSS VSS cap_cmim w=10u l=10u
XC95 VSS VSS cap_cmim w=10u l=10u
XC96 VSS VSS cap_cmim w=10u l=10u
.ends tia_decoupling

.subckt tia_sense_filter loop_inp loop_inn
XC1 loop_inn loop_inn cap_cmim w=10u l=10u
XC2 loop_inn loop_inn cap_cmim w=10u l=10u
XC3 loop_inn loop_inn cap_cmim w=10u l=10u
XC4 loop_inn loop_inn cap_cmim w=10u l=10u
XC5 loop_inn loop_inn cap_cmim w=10u l=10u
XC6 loop_inn loop_inn cap_cmim w=10u l=10u
XC7 loop_inn loop_inn cap_cmim w=10u l=10u
XC8 loop_inp loop_inn cap_cmim w=10u l=10u
XC9 loop_inp loop_inn cap_cmim w=10u l=10u
XC10 loop_inp loop_inn cap_cmim w=10u l=10u
XC11 loop_inp loop_inn cap_cmim w=10u l=10u
XC12 loop_inn loop_inn cap_cmim w=10u l=10u
XC13 loop_inn loop_inn cap_cmim w=10u l=10u
XC14 loop_inn loop_inn cap_cmim w=10u l=10u
XC15 loop_inn loop_inn cap_cmim w=10u l=10u
XC16 loop_inn loop_inn cap_cmim w=10u l=10u
XC17 loop_inn loop_inn cap_cmim w=10u l=10u
XC18 loop_inn loop_inn cap_cmim w=10u l=10u
.ends tia_sense_filter

.subckt hbt_pair_4 CA BA E CB BB VCC VSS
XQ1 Q1_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 Q6_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 Q7_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ9 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ10 CA BA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ11 CB BB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ12 Q12_C VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_pair_4

.subckt tia_sense_load VCC loop_c1a loop_c1b VSS
XR1 VSS R1_B VSS rppd w=1u l=45u b=0
XR2 VCC A_1 VSS rppd w=1u l=45u b=0
XR3 VCC B_1 VSS rppd w=1u l=45u b=0
XR4 B_1 loop_c1b VSS rppd w=1u l=45u b=0
XR5 A_1 loop_c1a VSS rppd w=1u l=45u b=0
XR6 VSS R6_B VSS rppd w=1u l=45u b=0
.ends tia_sense_load

.subckt tia_loop_load VCC loop_c2a loop_c2b VSS
XR1 VSS R1_B VSS rppd w=1u l=45u b=0
XR2 VCC A_1 VSS rppd w=1u l=45u b=0
XR3 VCC B_1 VSS rppd w=1u l=45u b=0
XR4 B_1 loop_c2b VSS rppd w=1u l=45u b=0
XR5 A_1 loop_c2a VSS rppd w=1u l=45u b=0
XR6 VSS R6_B VSS rppd w=1u l=45u b=0
.ends tia_loop_load

.subckt tia_loop_filter loop_c2a loop_gn loop_c2b loop_gp VSS
XR1 VSS R1_B VSS rppd w=0.5u l=39.82u b=0
XR2 loop_c2a A_1 VSS rppd w=0.5u l=39.82u b=0
XR3 loop_c2b B_1 VSS rppd w=0.5u l=39.82u b=0
XR4 B_1 B_2 VSS rppd w=0.5u l=39.82u b=0
XR5 A_1 A_2 VSS rppd w=0.5u l=39.82u b=0
XR6 A_2 A_3 VSS rppd w=0.5u l=39.82u b=0
XR7 B_2 B_3 VSS rppd w=0.5u l=39.82u b=0
XR8 B_3 B_4 VSS rppd w=0.5u l=39.82u b=0
XR9 A_3 A_4 VSS rppd w=0.5u l=39.82u b=0
XR10 A_4 A_5 VSS rppd w=0.5u l=39.82u b=0
XR11 B_4 B_5 VSS rppd w=0.5u l=39.82u b=0
XR12 B_5 B_6 VSS rppd w=0.5u l=39.82u b=0
XR13 A_5 A_6 VSS rppd w=0.5u l=39.82u b=0
XR14 A_6 A_7 VSS rppd w=0.5u l=39.82u b=0
XR15 B_6 B_7 VSS rppd w=0.5u l=39.82u b=0
XR16 B_7 B_8 VSS rppd w=0.5u l=39.82u b=0
XR17 A_7 A_8 VSS rppd w=0.5u l=39.82u b=0
XR18 A_8 A_9 VSS rppd w=0.5u l=39.82u b=0
XR19 B_8 B_9 VSS rppd w=0.5u l=39.82u b=0
XR20 B_9 B_10 VSS rppd w=0.5u l=39.82u b=0
XR21 A_9 A_10 VSS rppd w=0.5u l=39.82u b=0
XR22 A_10 A_11 VSS rppd w=0.5u l=39.82u b=0
XR23 B_10 B_11 VSS rppd w=0.5u l=39.82u b=0
XR24 B_11 B_12 VSS rppd w=0.5u l=39.82u b=0
XR25 A_11 A_12 VSS rppd w=0.5u l=39.82u b=0
XR26 A_12 A_13 VSS rppd w=0.5u l=39.82u b=0
XR27 B_12 B_13 VSS rppd w=0.5u l=39.82u b=0
XR28 B_13 B_14 VSS rppd w=0.5u l=39.82u b=0
XR29 A_13 A_14 VSS rppd w=0.5u l=39.82u b=0
XR30 A_14 A_15 VSS rppd w=0.5u l=39.82u b=0
XR31 B_14 B_15 VSS rppd w=0.5u l=39.82u b=0
XR32 B_15 B_16 VSS rppd w=0.5u l=39.82u b=0
XR33 A_15 A_16 VSS rppd w=0.5u l=39.82u b=0
XR34 A_16 A_17 VSS rppd w=0.5u l=39.82u b=0
XR35 B_16 B_17 VSS rppd w=0.5u l=39.82u b=0
XR36 B_17 B_18 VSS rppd w=0.5u l=39.82u b=0
XR37 A_17 A_18 VSS rppd w=0.5u l=39.82u b=0
XR38 A_18 A_19 VSS rppd w=0.5u l=39.82u b=0
XR39 B_18 B_19 VSS rppd w=0.5u l=39.82u b=0
XR40 B_19 B_20 VSS rppd w=0.5u l=39.82u b=0
XR41 A_19 A_20 VSS rppd w=0.5u l=39.82u b=0
XR42 A_20 A_21 VSS rppd w=0.5u l=39.82u b=0
XR43 B_20 B_21 VSS rppd w=0.5u l=39.82u b=0
XR44 B_21 B_22 VSS rppd w=0.5u l=39.82u b=0
XR45 A_21 A_22 VSS rppd w=0.5u l=39.82u b=0
XR46 A_22 A_23 VSS rppd w=0.5u l=39.82u b=0
XR47 B_22 B_23 VSS rppd w=0.5u l=39.82u b=0
XR48 B_23 loop_gp VSS rppd w=0.5u l=39.82u b=0
XR49 A_23 loop_gn VSS rppd w=0.5u l=39.82u b=0
XR50 VSS R50_B VSS rppd w=0.5u l=39.82u b=0
.ends tia_loop_filter

.subckt tia_loop_capacitor loop_gp loop_gn
XC1 loop_gn loop_gn cap_cmim w=10u l=10u
XC2 loop_gn loop_gn cap_cmim w=10u l=10u
XC3 loop_gn loop_gn cap_cmim w=10u l=10u
XC4 loop_gn loop_gn cap_cmim w=10u l=10u
XC5 loop_gn loop_gn cap_cmim w=10u l=10u
XC6 loop_gn loop_gn cap_cmim w=10u l=10u
XC7 loop_gn loop_gn cap_cmim w=10u l=10u
XC8 loop_gn loop_gn cap_cmim w=10u l=10u
XC9 loop_gn loop_gn cap_cmim w=10u l=10u
XC10 loop_gn loop_gn cap_cmim w=10u l=10u
XC11 loop_gn loop_gn cap_cmim w=10u l=10u
XC12 loop_gn loop_gn cap_cmim w=10u l=10u
XC13 loop_gp loop_gn cap_cmim w=10u l=10u
XC14 loop_gp loop_gn cap_cmim w=10u l=10u
XC15 loop_gp loop_gn cap_cmim w=10u l=10u
XC16 loop_gp loop_gn cap_cmim w=10u l=10u
XC17 loop_gp loop_gn cap_cmim w=10u l=10u
XC18 loop_gp loop_gn cap_cmim w=10u l=10u
XC19 loop_gp loop_gn cap_cmim w=10u l=10u
XC20 loop_gp loop_gn cap_cmim w=10u l=10u
XC21 loop_gp loop_gn cap_cmim w=10u l=10u
XC22 loop_gn loop_gn cap_cmim w=10u l=10u
XC23 loop_gn loop_gn cap_cmim w=10u l=10u
XC24 loop_gp loop_gn cap_cmim w=10u l=10u
XC25 loop_gp loop_gn cap_cmim w=10u l=10u
XC26 loop_gp loop_gn cap_cmim w=10u l=10u
XC27 loop_gp loop_gn cap_cmim w=10u l=10u
XC28 loop_gp loop_gn cap_cmim w=10u l=10u
XC29 loop_gp loop_gn cap_cmim w=10u l=10u
XC30 loop_gp loop_gn cap_cmim w=10u l=10u
XC31 loop_gp loop_gn cap_cmim w=10u l=10u
XC32 loop_gp loop_gn cap_cmim w=10u l=10u
XC33 loop_gn loop_gn cap_cmim w=10u l=10u
XC34 loop_gn loop_gn cap_cmim w=10u l=10u
XC35 loop_gp loop_gn cap_cmim w=10u l=10u
XC36 loop_gp loop_gn cap_cmim w=10u l=10u
XC37 loop_gp loop_gn cap_cmim w=10u l=10u
XC38 loop_gp loop_gn cap_cmim w=10u l=10u
XC39 loop_gp loop_gn cap_cmim w=10u l=10u
XC40 loop_gp loop_gn cap_cmim w=10u l=10u
XC41 loop_gp loop_gn cap_cmim w=10u l=10u
XC42 loop_gp loop_gn cap_cmim w=10u l=10u
XC43 loop_gp loop_gn cap_cmim w=10u l=10u
XC44 loop_gn loop_gn cap_cmim w=10u l=10u
XC45 loop_gn loop_gn cap_cmim w=10u l=10u
XC46 loop_gp loop_gn cap_cmim w=10u l=10u
XC47 loop_gp loop_gn cap_cmim w=10u l=10u
XC48 loop_gp loop_gn cap_cmim w=10u l=10u
XC49 loop_gp loop_gn cap_cmim w=10u l=10u
XC50 loop_gp loop_gn cap_cmim w=10u l=10u
XC51 loop_gp loop_gn cap_cmim w=10u l=10u
XC52 loop_gp loop_gn cap_cmim w=10u l=10u
XC53 loop_gp loop_gn cap_cmim w=10u l=10u
XC54 loop_gp loop_gn cap_cmim w=10u l=10u
XC55 loop_gn loop_gn cap_cmim w=10u l=10u
XC56 loop_gn loop_gn cap_cmim w=10u l=10u
XC57 loop_gp loop_gn cap_cmim w=10u l=10u
XC58 loop_gp loop_gn cap_cmim w=10u l=10u
XC59 loop_gp loop_gn cap_cmim w=10u l=10u
XC60 loop_gp loop_gn cap_cmim w=10u l=10u
XC61 loop_gp loop_gn cap_cmim w=10u l=10u
XC62 loop_gp loop_gn cap_cmim w=10u l=10u
XC63 loop_gp loop_gn cap_cmim w=10u l=10u
XC64 loop_gp loop_gn cap_cmim w=10u l=10u
XC65 loop_gp loop_gn cap_cmim w=10u l=10u
XC66 loop_gn loop_gn cap_cmim w=10u l=10u
XC67 loop_gn loop_gn cap_cmim w=10u l=10u
XC68 loop_gp loop_gn cap_cmim w=10u l=10u
XC69 loop_gp loop_gn cap_cmim w=10u l=10u
XC70 loop_gp loop_gn cap_cmim w=10u l=10u
XC71 loop_gp loop_gn cap_cmim w=10u l=10u
XC72 loop_gp loop_gn cap_cmim w=10u l=10u
XC73 loop_gp loop_gn cap_cmim w=10u l=10u
XC74 loop_gp loop_gn cap_cmim w=10u l=10u
XC75 loop_gp loop_gn cap_cmim w=10u l=10u
XC76 loop_gp loop_gn cap_cmim w=10u l=10u
XC77 loop_gn loop_gn cap_cmim w=10u l=10u
XC78 loop_gn loop_gn cap_cmim w=10u l=10u
XC79 loop_gn loop_gn cap_cmim w=10u l=10u
XC80 loop_gn loop_gn cap_cmim w=10u l=10u
XC81 loop_gn loop_gn cap_cmim w=10u l=10u
XC82 loop_gn loop_gn cap_cmim w=10u l=10u
XC83 loop_gn loop_gn cap_cmim w=10u l=10u
XC84 loop_gn loop_gn cap_cmim w=10u l=10u
XC85 loop_gn loop_gn cap_cmim w=10u l=10u
XC86 loop_gn loop_gn cap_cmim w=10u l=10u
XC87 loop_gn loop_gn cap_cmim w=10u l=10u
XC88 loop_gn loop_gn cap_cmim w=10u l=10u
.ends tia_loop_capacitor

.subckt tia_loop_common loop_gp VSS loop_gn
XC1 VSS VSS cap_cmim w=10u l=10u
XC2 VSS VSS cap_cmim w=10u l=10u
XC3 VSS VSS cap_cmim w=10u l=10u
XC4 VSS VSS cap_cmim w=10u l=10u
XC5 VSS VSS cap_cmim w=10u l=10u
XC6 VSS VSS cap_cmim w=10u l=10u
XC7 VSS VSS cap_cmim w=10u l=10u
XC8 VSS VSS cap_cmim w=10u l=10u
XC9 VSS VSS cap_cmim w=10u l=10u
XC10 VSS VSS cap_cmim w=10u l=10u
XC11 VSS VSS cap_cmim w=10u l=10u
XC12 loop_gp VSS cap_cmim w=10u l=10u
XC13 loop_gn VSS cap_cmim w=10u l=10u
XC14 loop_gn VSS cap_cmim w=10u l=10u
XC15 loop_gp VSS cap_cmim w=10u l=10u
XC16 loop_gp VSS cap_cmim w=10u l=10u
XC17 loop_gn VSS cap_cmim w=10u l=10u
XC18 loop_gn VSS cap_cmim w=10u l=10u
XC19 loop_gp VSS cap_cmim w=10u l=10u
XC20 VSS VSS cap_cmim w=10u l=10u
XC21 VSS VSS cap_cmim w=10u l=10u
XC22 loop_gn VSS cap_cmim w=10u l=10u
XC23 loop_gp VSS cap_cmim w=10u l=10u
XC24 loop_gp VSS cap_cmim w=10u l=10u
XC25 loop_gn VSS cap_cmim w=10u l=10u
XC26 loop_gn VSS cap_cmim w=10u l=10u
XC27 loop_gp VSS cap_cmim w=10u l=10u
XC28 loop_gp VSS cap_cmim w=10u l=10u
XC29 loop_gn VSS cap_cmim w=10u l=10u
XC30 VSS VSS cap_cmim w=10u l=10u
XC31 VSS VSS cap_cmim w=10u l=10u
XC32 VSS VSS cap_cmim w=10u l=10u
XC33 VSS VSS cap_cmim w=10u l=10u
XC34 VSS VSS cap_cmim w=10u l=10u
XC35 VSS VSS cap_cmim w=10u l=10u
XC36 VSS VSS cap_cmim w=10u l=10u
XC37 VSS VSS cap_cmim w=10u l=10u
XC38 VSS VSS cap_cmim w=10u l=10u
XC39 VSS VSS cap_cmim w=10u l=10u
XC40 VSS VSS cap_cmim w=10u l=10u
.ends tia_loop_common

.subckt tia_correction_n_degeneration loop_sn VSS
XR1 VSS R1_B VSS rppd w=1u l=14u b=0
XR2 loop_sn A_1 VSS rppd w=1u l=14u b=0
XR3 A_1 VSS VSS rppd w=1u l=14u b=0
XR4 VSS R4_B VSS rppd w=1u l=14u b=0
.ends tia_correction_n_degeneration

.subckt tia_correction_p_degeneration loop_sp VSS
XR1 VSS R1_B VSS rppd w=0.5u l=24u b=0
XR2 loop_sp A_1 VSS rppd w=0.5u l=24u b=0
XR3 A_1 A_2 VSS rppd w=0.5u l=24u b=0
XR4 A_2 A_3 VSS rppd w=0.5u l=24u b=0
XR5 A_3 VSS VSS rppd w=0.5u l=24u b=0
XR6 VSS R6_B VSS rppd w=0.5u l=24u b=0
.ends tia_correction_p_degeneration

.subckt tia_loop_bias_resistor VCC loop_bias VSS
XR1 VSS R1_B VSS rppd w=0.5u l=21.1u b=0
XR2 VCC A_1 VSS rppd w=0.5u l=21.1u b=0
XR3 A_1 A_2 VSS rppd w=0.5u l=21.1u b=0
XR4 A_2 A_3 VSS rppd w=0.5u l=21.1u b=0
XR5 A_3 loop_bias VSS rppd w=0.5u l=21.1u b=0
XR6 VSS R6_B VSS rppd w=0.5u l=21.1u b=0
.ends tia_loop_bias_resistor

.subckt tia_loop_mirror loop_e1 loop_bias loop_e2 VSS
XM1 M1_D VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM2 loop_e1 loop_bias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM3 loop_e2 loop_bias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM4 loop_bias loop_bias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM5 loop_e2 loop_bias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM6 loop_e1 loop_bias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM7 M7_D VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends tia_loop_mirror

.subckt tia_core INP INN OUTP OUTN VCC VSS c1a c1b e1 e2a e2b bias loop_inp loop_inn loop_gp loop_gn loop_sp loop_sn
xinput_pair c1a INP e1 c1b INN VCC VSS hbt_pair_2
xgain_pair OUTN c1a e2a OUTP c1b e2b VCC VSS hbt_split_pair_2
xdegeneration e2a e2b VSS tia_degeneration
xfeedback OUTP INP OUTN INN VSS tia_feedback
xfirst_load VCC c1a c1b VSS tia_first_load
xsecond_load VCC OUTN OUTP VSS tia_second_load
xzero c1a z1a c1b z1b VSS tia_zero
xcompensation z1a VCC z1b tia_compensation
xbias_resistor VCC bias VSS tia_bias_resistor
xmirror e1 bias e2a e2b VSS tia_mirror
xcorrection INP loop_gp loop_sp INN loop_gn loop_sn VSS tia_correction
xsense_input OUTP loop_inp OUTN loop_inn VSS tia_sense_input
.ends tia_core

.subckt tia INP INN OUTP OUTN VCC VSS
xcore INP INN OUTP OUTN VCC VSS c1a c1b e1 e2a e2b bias loop_inp loop_inn loop_gp loop_gn loop_sp loop_sn tia_core
xdecoupling VCC VSS tia_decoupling
xsense_filter loop_inp loop_inn tia_sense_filter
xsense_pair loop_c1a loop_inp loop_e1 loop_c1b loop_inn VCC VSS hbt_pair_4
xsense_load VCC loop_c1a loop_c1b VSS tia_sense_load
xloop_pair loop_c2a loop_c1a loop_e2 loop_c2b loop_c1b VCC VSS hbt_pair_2
xloop_load VCC loop_c2a loop_c2b VSS tia_loop_load
xloop_filter loop_c2a loop_gn loop_c2b loop_gp VSS tia_loop_filter
xloop_capacitor loop_gp loop_gn tia_loop_capacitor
xloop_common loop_gp VSS loop_gn tia_loop_common
xcorrection_n_degeneration loop_sn VSS tia_correction_n_degeneration
xcorrection_p_degeneration loop_sp VSS tia_correction_p_degeneration
xloop_bias_resistor VCC loop_bias VSS tia_loop_bias_resistor
xloop_mirror loop_e1 loop_bias loop_e2 VSS tia_loop_mirror
.ends tia
