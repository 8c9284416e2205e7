* ============================================================================
* ota1.sp     stage-1 folded-cascode OTA with SC CMFB
* ============================================================================

.subckt ota1 inp inn outp outn vcm bias phi1 phi1b phi2 phi2b pd vdda vssa

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
XM1 fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4     ; lvt for tail headroom at 0.9 V CM, gm/ID 18, 39 uA, gm 0.71 mS, 4 fingers as drawn
XM2 fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4     ; matched to XM1
XM0 tail bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=24 ; 24 units, 80 uA, gm/ID 6.5

* ----------------------------------------------------------------------------
* Folding sources and cascodes
* ----------------------------------------------------------------------------
* Mirrored PMOS and sink devices are built of equal fingers (m) because
* narrow-width effects make the current far from proportional to w.
XM3 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4    ; 4 fingers of the vbp diode, 62 uA, gm/ID 8, VDSAT 0.21 V, so XM5 keeps 50 mV past VDSAT at 1.2 V out and 1.7 V
XM4 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4    ; matched to XM3
XM5 outp vbpc fp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4     ; gm/ID 13, 23 uA, VDSAT 0.13 V, 4 fingers as drawn
XM6 outn vbpc fn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4     ; matched to XM5
XM7 outp vbnc sp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4       ; gm/ID 15, 23 uA, output cascode, 4 fingers of XMR3
XM8 outn vbnc sn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4       ; matched to XM7
XM9 sp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4         ; long sink, 4 fingers, 23 uA, gm/ID 9, VDSAT 0.2 V, CMFB input
XM10 sn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4        ; matched to XM9

* ----------------------------------------------------------------------------
* Bias branches
* ----------------------------------------------------------------------------
XMB0 bias bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; input diode, 2 units of 3.5 uA, pin near 0.8 V
XMB1 vbp bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=5  ; 5 units, 17.5 uA for the vbp diode
XMB2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58           ; one finger of XM3
XMB3 vbpc bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; 2 units, 7 uA for the vbpc diode
XMB4 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; dense diode, its overdrive leaves XM3 about VDSAT plus 60 mV
XMB5 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; about 6 uA from vbp at every scale
XMB6 vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; dense diode, vbnc near 1.1 V, leaves XM9 about VDSAT plus 100 mV

* ----------------------------------------------------------------------------
* CMFB reference replica
* ----------------------------------------------------------------------------
* One output branch at a quarter of its current, with its folded current
* removed, sets vbref, the sink gate that puts the output CM at vcm. Each
* replica device is one finger of the device it copies, at the same width,
* so narrow-width effects scale both alike.
XMR1 rf vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58           ; one finger of XM3, 15.5 uA
XMR2 vbref vbpc rf vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; one finger of XM5, 6 uA
XMR3 vbref vbnc rs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; one finger of XM7, 6 uA
XMR4 rs vbref vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; one finger of XM9, cascoded diode
XMR6 rf vcm rt vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; one finger of XM1 at vcm, so its drain current tracks the pair
XMR5 rt bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=3  ; 3 units, a quarter of one side of the tail at the tail's drain voltage

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
XCSP outp cmc sky130_fd_pr__cap_mim_m3_1     w=5.327 l=5.327                                          ; storage 60 fF, 6% of the stage-1 load
XCSN outn cmc sky130_fd_pr__cap_mim_m3_1     w=5.327 l=5.327                                          ; matched to XCSP
XCRP rpa rpb sky130_fd_pr__cap_mim_m3_1      w=13.266 l=13.266                                        ; refresh 360 fF, six times the storage for fast rail recovery
XCRN rna rnb sky130_fd_pr__cap_mim_m3_1      w=13.266 l=13.266                                        ; matched to XCRP
XNJ1 rpa phi1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; refresh join, gate areas matched for low net injection
XPJ1 rpa phi1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; refresh join, gate areas matched for low net injection
XNJ2 rpb phi1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; refresh join
XPJ2 rpb phi1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; refresh join
XNJ3 rna phi1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; refresh join
XPJ3 rna phi1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; refresh join
XNJ4 rnb phi1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; refresh join
XPJ4 rnb phi1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; refresh join
XNR1 rpa phi2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; recharge to vcm
XPR1 rpa phi2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; recharge to vcm
XNR2 rpb phi2 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; recharge to vbref
XPR2 rpb phi2b vbref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; recharge to vbref
XNR3 rna phi2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; recharge to vcm
XPR3 rna phi2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; recharge to vcm
XNR4 rnb phi2 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; recharge to vbref
XPR4 rnb phi2b vbref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; recharge to vbref

* ----------------------------------------------------------------------------
* Power-down and release hold
* ----------------------------------------------------------------------------
* The outputs sit at vcm and cmc at vbref from pd until a small mirror
* current from vbp has charged XCH past the NAND threshold, about five
* clocks after bias returns, so the storage capacitors start charged right.
XINVPD pd vssa vssa vdda vdda pdb sky130_fd_sc_hd__inv_1                                             ; pd complement
XMH1 ramp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; about 0.45 uA, sets the release delay
XMH2 ramp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; clears the delay in pd
XCH ramp vssa sky130_fd_pr__cap_mim_m3_1     w=13.992 l=13.992                                       ; ramp to the NAND threshold in about 1 us
XHOLD pdb ramp vssa vssa vdda vdda hold sky130_fd_sc_hd__nand2_1                                     ; hold at once in pd, late at release
XINVH hold vssa vssa vdda vdda run sky130_fd_sc_hd__inv_1                                            ; hold complement
XNH1 outp hold vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; output hold, 500 ohm against the start-up current
XPH1 outp run vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; output hold, 500 ohm against the start-up current
XNH2 outn hold vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; output hold
XPH2 outn run vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; output hold
XNH3 cmc hold vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; control hold
XPH3 cmc run vbref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; control hold
XMP1 bias pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; pin and NMOS mirrors off
XMP2 vbref pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; sinks off through the hold
XMP3 vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; NMOS cascodes off
XMP4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; PMOS sources off
XMP5 vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; PMOS cascodes off

.ends ota1
