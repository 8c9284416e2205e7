* ============================================================================
* mdacbe.sp   back-end 1.5-bit MDAC
* ============================================================================

.subckt mdacbe inp inn outp outn fbp fbn refp refn vcm dp dz dn phs phsb phse phseb pha phab bias pd vdda vssa

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
XGDP dp pha vssa vssa vdda vdda gdp sky130_fd_sc_hd__and2_1 ; decision gated by pha
XGDPI gdp vssa vssa vdda vdda gdpb sky130_fd_sc_hd__inv_1   ; complement
XGDZ dz pha vssa vssa vdda vdda gdz sky130_fd_sc_hd__and2_1 ; decision gated by pha
XGDZI gdz vssa vssa vdda vdda gdzb sky130_fd_sc_hd__inv_1   ; complement
XGDN dn pha vssa vssa vdda vdda gdn sky130_fd_sc_hd__and2_1 ; decision gated by pha
XGDNI gdn vssa vssa vdda vdda gdnb sky130_fd_sc_hd__inv_1   ; complement

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
XCC1P sump c1p sky130_fd_pr__cap_mim_m3_1    w=7.756 l=7.756 ; 125 fF unit, C1
XCC2P sump c2p sky130_fd_pr__cap_mim_m3_1    w=7.756 l=7.756 ; 125 fF unit, C2

* input sampling
XNSC1P inp phs c1p vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XPSC1P inp phsb c1p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XNSC2P inp phs c2p vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XPSC2P inp phsb c2p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XNTP sump phse vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; top plate to vcm, opens first on phse
XPTP sump phseb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top plate to vcm, opens first on phse
* reference DAC on C1
XNDPC1P c1p gdp refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1P c1p gdpb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1P c1p gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1P c1p gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1P c1p gdn refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1P c1p gdnb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
* feedback
XNFP c2p pha fbp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
XPFP c2p phab fbp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
XCC1N sumn c1n sky130_fd_pr__cap_mim_m3_1    w=7.756 l=7.756 ; 125 fF unit, C1
XCC2N sumn c2n sky130_fd_pr__cap_mim_m3_1    w=7.756 l=7.756 ; 125 fF unit, C2

* input sampling
XNSC1N inn phs c1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XPSC1N inn phsb c1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XNSC2N inn phs c2n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XPSC2N inn phsb c2n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, about 400 ohm at mid-rail, tau 0.2 ns on 125 fF
XNTN sumn phse vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; top plate to vcm, opens first on phse
XPTN sumn phseb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top plate to vcm, opens first on phse
* reference DAC on C1
XNDPC1N c1n gdp refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = +1
XPDPC1N c1n gdpb refn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = +1
XNDZC1N c1n gdz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; D = 0
XPDZC1N c1n gdzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; D = 0
XNDNC1N c1n gdn refp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; D = -1
XPDNC1N c1n gdnb refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; D = -1
* feedback
XNFN c2n pha fbn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz
XPFN c2n phab fbn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; C2 to the output, 800 ohm at ss_cold, zero above 300 MHz

* ----------------------------------------------------------------------------
* Amplifier and output reset
* ----------------------------------------------------------------------------
* The outputs are shorted while the stage samples, so every amplification
* starts from zero differential.
XNRST outp phs outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; output reset
XPRST outp phsb outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output reset
XOTA         sumn sump outp outn vcm bias phs phsb pha phab pd vdda vssa ota scale=0.25

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------
cw_sump sump vssa 5f ; wire
cw_sumn sumn vssa 5f ; wire
cw_fbp  fbp  vssa 5f ; wire
cw_fbn  fbn  vssa 5f ; wire

.ends mdacbe
