* ============================================================================
* mdac1.sp    stage-1 MDAC with bootstrapped input and cal
* ============================================================================

.subckt mdac1 inp inn outp outn fbp fbn refp refn vcm dp dz dn cal dith0 dith1 dith2 phs phsb phse phseb pha phab bias pd vdda vssa

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
XSAMP cal phs vssa vssa vdda vdda samp sky130_fd_sc_hd__and2b_2    ; input sampling unless cal, drives 18 gate inputs
XCSAMP cal phs vssa vssa vdda vdda csamp sky130_fd_sc_hd__and2_1   ; cal sampling
XCSAMPI csamp vssa vssa vdda vdda csampb sky130_fd_sc_hd__inv_1    ; complement
XGDP dp pha vssa vssa vdda vdda gdp sky130_fd_sc_hd__and2_1        ; decision gated by pha
XGDPI gdp vssa vssa vdda vdda gdpb sky130_fd_sc_hd__inv_1          ; complement
XGDZ dz pha vssa vssa vdda vdda gdz sky130_fd_sc_hd__and2_1        ; decision gated by pha
XGDZI gdz vssa vssa vdda vdda gdzb sky130_fd_sc_hd__inv_1          ; complement
XGDN dn pha vssa vssa vdda vdda gdn sky130_fd_sc_hd__and2_1        ; decision gated by pha
XGDNI gdn vssa vssa vdda vdda gdnb sky130_fd_sc_hd__inv_1          ; complement
XGD0 pha cal dith0 vssa vssa vdda vdda gd0 sky130_fd_sc_hd__and3_1 ; dither only in cal
XGD0I gd0 vssa vssa vdda vdda gd0b sky130_fd_sc_hd__inv_1          ; complement
XGD1 pha cal dith1 vssa vssa vdda vdda gd1 sky130_fd_sc_hd__and3_1 ; dither only in cal
XGD1I gd1 vssa vssa vdda vdda gd1b sky130_fd_sc_hd__inv_1          ; complement
XGD2 pha cal dith2 vssa vssa vdda vdda gd2 sky130_fd_sc_hd__and3_1 ; dither only in cal
XGD2I gd2 vssa vssa vdda vdda gd2b sky130_fd_sc_hd__inv_1          ; complement

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
XCC1AP sump c1ap sky130_fd_pr__cap_mim_m3_1  w=11.03 l=11.03 ; 250 fF unit, C1 unit that samples Vref in cal
XCC1BP sump c1bp sky130_fd_pr__cap_mim_m3_1  w=11.03 l=11.03 ; 250 fF unit, C1 unit that samples vcm in cal
XCC2P0 sump c2p sky130_fd_pr__cap_mim_m3_1   w=11.03 l=11.03 ; 250 fF unit, C2, both units
XCC2P1 sump c2p sky130_fd_pr__cap_mim_m3_1   w=11.03 l=11.03 ; 250 fF unit, C2, both units

* input sampling
XBC1AP       inp c1ap samp pd vdda vssa bootsw
XBC1BP       inp c1bp samp pd vdda vssa bootsw
XBC2P        inp c2p samp pd vdda vssa bootsw
XNTP sump phse vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; top plate to vcm, opens first on phse
XPTP sump phseb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top plate to vcm, opens first on phse
* Each dither bit moves 8.06 fF (times 1, 2, 4) from vcm to the reference
* during pha, only in cal. A step of 4.125 back-end LSB puts the eight
* codes on eight evenly spaced fractions of an LSB (0 to 29 LSB), and the
* same capacitors serve stage 2, whose C1 + C2 and LSB are both halved.
* Steps below one LSB would need capacitors under the smallest MIM size.
* cal sampling, Vref on one unit and zero on three
XNK1P c1ap csamp refp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cal reference
XPK1P c1ap csampb refp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cal reference
XNK2P c1bp csamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; cal zero
XPK2P c1bp csampb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cal zero
XNK3P c2p csamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cal zero
XPK3P c2p csampb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; cal zero
* reference DAC on C1
XNDPC1AP c1ap gdp refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1AP c1ap gdpb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1AP c1ap gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1AP c1ap gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1AP c1ap gdn refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1AP c1ap gdnb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
XNDPC1BP c1bp gdp refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1BP c1bp gdpb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1BP c1bp gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1BP c1bp gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1BP c1bp gdn refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1BP c1bp gdnb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
* feedback
XNFP c2p pha fbp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
XPFP c2p phab fbp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
* dither
XCD0P sump d0p sky130_fd_pr__cap_mim_m3_1    w=1.857 l=1.857                                         ; 4.125 back-end LSB at the stage input
XNE0P d0p gd0 refp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE0P d0p gd0b refp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV0P d0p gd0b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV0P d0p gd0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest
XCD1P sump d1p sky130_fd_pr__cap_mim_m3_1    w=2.689 l=2.689                                         ; 8.25 back-end LSB at the stage input
XNE1P d1p gd1 refp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE1P d1p gd1b refp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV1P d1p gd1b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV1P d1p gd1 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest
XCD2P sump d2p sky130_fd_pr__cap_mim_m3_1    w=3.865 l=3.865                                         ; 16.5 back-end LSB at the stage input
XNE2P d2p gd2 refp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE2P d2p gd2b refp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV2P d2p gd2b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV2P d2p gd2 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
XCC1AN sumn c1an sky130_fd_pr__cap_mim_m3_1  w=11.03 l=11.03 ; 250 fF unit, C1 unit that samples Vref in cal
XCC1BN sumn c1bn sky130_fd_pr__cap_mim_m3_1  w=11.03 l=11.03 ; 250 fF unit, C1 unit that samples vcm in cal
XCC2N0 sumn c2n sky130_fd_pr__cap_mim_m3_1   w=11.03 l=11.03 ; 250 fF unit, C2, both units
XCC2N1 sumn c2n sky130_fd_pr__cap_mim_m3_1   w=11.03 l=11.03 ; 250 fF unit, C2, both units

* input sampling
XBC1AN       inn c1an samp pd vdda vssa bootsw
XBC1BN       inn c1bn samp pd vdda vssa bootsw
XBC2N        inn c2n samp pd vdda vssa bootsw
XNTN sumn phse vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; top plate to vcm, opens first on phse
XPTN sumn phseb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top plate to vcm, opens first on phse
* cal sampling, Vref on one unit and zero on three
XNK1N c1an csamp refn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cal reference
XPK1N c1an csampb refn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cal reference
XNK2N c1bn csamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; cal zero
XPK2N c1bn csampb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cal zero
XNK3N c2n csamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cal zero
XPK3N c2n csampb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; cal zero
* reference DAC on C1
XNDPC1AN c1an gdp refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1AN c1an gdpb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1AN c1an gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1AN c1an gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1AN c1an gdn refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1AN c1an gdnb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
XNDPC1BN c1bn gdp refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1BN c1bn gdpb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1BN c1bn gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1BN c1bn gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1BN c1bn gdn refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1BN c1bn gdnb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
* feedback
XNFN c2n pha fbn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
XPFN c2n phab fbn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
* dither
XCD0N sumn d0n sky130_fd_pr__cap_mim_m3_1    w=1.857 l=1.857                                         ; 4.125 back-end LSB at the stage input
XNE0N d0n gd0 refn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE0N d0n gd0b refn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV0N d0n gd0b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV0N d0n gd0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest
XCD1N sumn d1n sky130_fd_pr__cap_mim_m3_1    w=2.689 l=2.689                                         ; 8.25 back-end LSB at the stage input
XNE1N d1n gd1 refn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE1N d1n gd1b refn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV1N d1n gd1b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV1N d1n gd1 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest
XCD2N sumn d2n sky130_fd_pr__cap_mim_m3_1    w=3.865 l=3.865                                         ; 16.5 back-end LSB at the stage input
XNE2N d2n gd2 refn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither step
XPE2N d2n gd2b refn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; dither step
XNV2N d2n gd2b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; dither rest
XPV2N d2n gd2 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; dither rest

* ----------------------------------------------------------------------------
* Amplifier and output reset
* ----------------------------------------------------------------------------
* The outputs are shorted while the stage samples, so every amplification
* starts from zero differential.
XNRST outp phs outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; output reset
XPRST outp phsb outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output reset
XOTA         sumn sump outp outn vcm bias phs phsb pha phab pd vdda vssa ota1

.ends mdac1
