* Draft topology of the small-form amplifier (sizes provisional), for developing the
* layout generator and sign-off wrappers. Written by the project; the product netlist is
* rendered from design/templates and may differ in sizes.
.SUBCKT iftrip_amp INP INN OUTP OUTN VDD VSS
* feedback network: Cin = 20 unit caps, Cf = 1 unit cap; top plate on the OTA input node
CINP XP INP cap_cmim w=7u l=7u m=20
CINN XN INN cap_cmim w=7u l=7u m=20
CFP XP OUTN cap_cmim w=7u l=7u m=1
CFN XN OUTP cap_cmim w=7u l=7u m=1
* pseudo-resistors across Cf: back-to-back diode-connected PMOS, body at VDD
MRPA RMP RMP XP VDD sg13_lv_pmos W=0.15u L=10u
MRPB RMP RMP OUTN VDD sg13_lv_pmos W=0.15u L=10u
MRNA RMN RMN XN VDD sg13_lv_pmos W=0.15u L=10u
MRNB RMN RMN OUTP VDD sg13_lv_pmos W=0.15u L=10u
* Muller C-element input stage
MP2P NP1P PD VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MP1P MULP XP NP1P VDD sg13_lv_pmos W=0.3u L=2u
MN1P MULP XP NN1P VSS sg13_lv_nmos W=0.15u L=2u
MN2P NN1P PD VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MP2N NP1N PD VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MP1N MULN XN NP1N VDD sg13_lv_pmos W=0.3u L=2u
MN1N MULN XN NN1N VSS sg13_lv_nmos W=0.15u L=2u
MN2N NN1N PD VSS VSS sg13_lv_nmos W=0.15u L=0.13u
CMULP MULP VSS cap_cmim w=5u l=5u m=1
CMULN MULN VSS cap_cmim w=5u l=5u m=1
* inverters: SP = IN+, SPB = !IN+
MNAP SP MULP VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPAP SP MULP VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNBP SPB SP VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPBP SPB SP VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNAN SM MULN VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPAN SM MULN VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNBN SMB SM VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPBN SMB SM VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* MCswap: inverting C-element of SPB, SMB with delay, keeper and restore
MPC1 PC1 SPB VDD VDD sg13_lv_pmos W=0.15u L=2u
MPC2 PDA SMB PC1 VDD sg13_lv_pmos W=0.15u L=2u
MNC2 PDA SMB NC1 VSS sg13_lv_nmos W=0.15u L=2u
MNC1 NC1 SPB VSS VSS sg13_lv_nmos W=0.15u L=2u
CD PDA VSS cap_cmim w=4u l=4u m=1
MNR PD PDA VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPR PD PDA VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNK PDA PD VSS VSS sg13_lv_nmos W=0.15u L=8u
MPK PDA PD VDD VDD sg13_lv_pmos W=0.15u L=8u
* output sense buffers
MNSP OPB OUTP VSS VSS sg13_lv_nmos W=0.15u L=4u
MPSP OPB OUTP VDD VDD sg13_lv_pmos W=0.15u L=4u
MNS2P OPD OPB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPS2P OPD OPB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNSN ONB OUTN VSS VSS sg13_lv_nmos W=0.15u L=4u
MPSN ONB OUTN VDD VDD sg13_lv_pmos W=0.15u L=4u
MNS2N OND ONB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MPS2N OND ONB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* NOR and NAND of the sensed outputs
MPNO1 NO1 OPD VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPNO2 CMU OND NO1 VDD sg13_lv_pmos W=0.3u L=0.13u
MNNO1 CMU OPD VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MNNO2 CMU OND VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MNNA1 NA1 OPD VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MNNA2 CMD OND NA1 VSS sg13_lv_nmos W=0.15u L=0.13u
MPNA1 CMD OPD VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPNA2 CMD OND VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* four inverting majority gates (mirror form), one of them written out per output device
* GPP = !MAJ(SP, SMB, CMU)
MGPPN1 GPP SP GPPX1 VSS sg13_lv_nmos W=0.15u L=0.13u
MGPPN2 GPPX1 SMB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPPN3 GPP CMU GPPX2 VSS sg13_lv_nmos W=0.15u L=0.13u
MGPPN4 GPPX2 SP VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPPN5 GPPX2 SMB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPPP1 GPP SP GPPY1 VDD sg13_lv_pmos W=0.3u L=0.13u
MGPPP2 GPPY1 SMB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGPPP3 GPP CMU GPPY2 VDD sg13_lv_pmos W=0.3u L=0.13u
MGPPP4 GPPY2 SP VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGPPP5 GPPY2 SMB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* GNP = !MAJ(SP, SMB, CMD)
MGNPN1 GNP SP GNPX1 VSS sg13_lv_nmos W=0.15u L=0.13u
MGNPN2 GNPX1 SMB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNPN3 GNP CMD GNPX2 VSS sg13_lv_nmos W=0.15u L=0.13u
MGNPN4 GNPX2 SP VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNPN5 GNPX2 SMB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNPP1 GNP SP GNPY1 VDD sg13_lv_pmos W=0.3u L=0.13u
MGNPP2 GNPY1 SMB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGNPP3 GNP CMD GNPY2 VDD sg13_lv_pmos W=0.3u L=0.13u
MGNPP4 GNPY2 SP VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGNPP5 GNPY2 SMB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* GPM = !MAJ(SPB, SM, CMU)
MGPMN1 GPM SPB GPMX1 VSS sg13_lv_nmos W=0.15u L=0.13u
MGPMN2 GPMX1 SM VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPMN3 GPM CMU GPMX2 VSS sg13_lv_nmos W=0.15u L=0.13u
MGPMN4 GPMX2 SPB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPMN5 GPMX2 SM VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGPMP1 GPM SPB GPMY1 VDD sg13_lv_pmos W=0.3u L=0.13u
MGPMP2 GPMY1 SM VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGPMP3 GPM CMU GPMY2 VDD sg13_lv_pmos W=0.3u L=0.13u
MGPMP4 GPMY2 SPB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGPMP5 GPMY2 SM VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* GNM = !MAJ(SPB, SM, CMD)
MGNMN1 GNM SPB GNMX1 VSS sg13_lv_nmos W=0.15u L=0.13u
MGNMN2 GNMX1 SM VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNMN3 GNM CMD GNMX2 VSS sg13_lv_nmos W=0.15u L=0.13u
MGNMN4 GNMX2 SPB VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNMN5 GNMX2 SM VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MGNMP1 GNM SPB GNMY1 VDD sg13_lv_pmos W=0.3u L=0.13u
MGNMP2 GNMY1 SM VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGNMP3 GNM CMD GNMY2 VDD sg13_lv_pmos W=0.3u L=0.13u
MGNMP4 GNMY2 SPB VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MGNMP5 GNMY2 SM VDD VDD sg13_lv_pmos W=0.3u L=0.13u
* weak three-state output drivers
MPOP OUTP GPP VDD VDD sg13_lv_pmos W=0.15u L=4u
MNOP OUTP GNP VSS VSS sg13_lv_nmos W=0.15u L=4u
MPOM OUTN GPM VDD VDD sg13_lv_pmos W=0.15u L=4u
MNOM OUTN GNM VSS VSS sg13_lv_nmos W=0.15u L=4u
.ENDS iftrip_amp
