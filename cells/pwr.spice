* pwr: the power switches of the extraction path (sg13_hv, rated 3.3 V).
*   SW1P, SW1N: transmission gates VP->LXA, VN->LXA (PMOS gate and well on VHI)
*   SW2: LXB->VSS; SW3: LXA->VSS, ~20 ohm, the zero-crossing comparator's sense resistor
*   SWR: LXB->VSTORE, PMOS with dynamic bulk max(LXB, VSTORE)
* Gates: G1PN/G1NN = NMOS halves of SW1P/SW1N (high = on, 0/VHI); G1PP/G1NP = PMOS halves
* (low = on, 0/VHI); G2, G3 (high = on, 0/VCHIP); GR (low = on, 0/VHI). BR: SWR's n-well, a
* port for its well-to-substrate load (the level above).
* Budget (EXT1 loss = pi R / (2 w0 L), EXT2 loss = 2 R I / (3 VSTORE)): SW1 + SW2 <= ~10 ohm
* added, SWR <= ~5-10 ohm. Fingers of 10 um; ad/as for shared diffusion of ng fingers.
.subckt pwr VP VN LXA LXB VSTORE VHI VSS G1PN G1PP G1NN G1NP G2 G3 GR BR
* SW1P: PMOS 400 um carries the high part of the swing (Vsg = V_P up to 3.3 V: ~15 ohm at
* 2.5 V), NMOS 200 um the low part (Vgs = VHI - V: ~8 ohm near 0 V)
XS1PP VP G1PP LXA VHI sg13_hv_pmos w=400u l=0.45u ng=40 ad=68p as=75p pd=414u ps=455u
XS1PN VP G1PN LXA VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=34p as=37p pd=207u ps=228u
* SW1N: same as SW1P, for the other beam terminal
XS1NP VN G1NP LXA VHI sg13_hv_pmos w=400u l=0.45u ng=40 ad=68p as=75p pd=414u ps=455u
XS1NN VN G1NN LXA VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=34p as=37p pd=207u ps=228u
* SW2: 240 um at Vgs = VCHIP: ~6 ohm (1.5 kohm um at 3 V)
XS2 LXB G2 VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24 ad=41p as=45p pd=248u ps=273u
* SW3: 72 um at Vgs = VCHIP: ~20 ohm, so that LXA = -I*20 ohm gives the zcd 16-27 mV/us
XS3 LXA G3 VSS VSS sg13_hv_nmos w=72u l=0.45u ng=8 ad=12p as=14p pd=80u ps=96u
* SWR: 800 um at Vsg = VSTORE 2.5 V: ~8 ohm; bulk on BR
XSR LXB GR VSTORE BR sg13_hv_pmos w=800u l=0.45u ng=80 ad=136p as=143p pd=828u ps=868u
* dynamic bulk: BR follows the higher of LXB and VSTORE (small, they carry only well charge)
XBR1 BR VSTORE LXB BR sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBR2 BR LXB VSTORE BR sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pwr
