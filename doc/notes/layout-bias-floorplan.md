# Floorplan of the drawn bias generator

bias_gen is drawn by draw_bias_gen in layout/core.tcl from the kit's Magic generators and measures 428.55 x 338.68 um (145,140 um^2) as the script prints it in build/layout/core.log. Devices stand in rows with their gates vertical, and every row lies between two channels of horizontal metal3 tracks, one track a net. Drains and gates are strapped up on metal2 to the channel above and sources and bodies down to the channel below. Inside a transistor the drain fingers are joined by a metal2 bar across the top of the diffusion, the sources by one across its bottom, and the gate contacts by a metal1 bar. A net that appears in more than one channel has a metal4 spine in a field at the right edge of the cell, with a via on each of its tracks. The capacitors use metal4 straps in place of metal2. Every port and the nets GNREP, GPREP, VBDRV, VBGATE, ENREF, VMREF, EPREF, DNR, DPR, SENX and SENY are labelled on their spine, or on their only track.

## Rows

| Row, bottom up | Contents |
|---|---|
| resistors and large capacitors | RD, RT, RLN with RLP, RX with RY, RCF, RR1, RN1, RP1, RQN, RQP, RE1, then CF, CP2, CE2 |
| NMOS, L of 0.5 to 4 um, then the start-up timer's PMOS | XMS1, XMS2, XMR1, XMR2, XMN1, XMN7, XMP7, XMP1, XME1, XMN2, XMN3, XMP2, XMP3, XME2, XME3, XMT2, XMT3, XMS3, XMS7, XMS5, then XMS6 and XMS4 |
| NMOS, L = 16 um | XMC1 (first 16 fingers), XMF8, XMF4 |
| NMOS, L = 16 um | XMC1 (other 16 fingers) |
| NMOS, L = 16 um | XMF3, XMF5 |
| replicas and small capacitors | deep n-well with XMQN and XMV, XMQP, then CN1, CP1, CS1, CE1, CT1, CX1, CY1 |
| PMOS, L of 0.5 to 8 um | XMC2, XMC3, XMT4, XMF2, XMN4, XMN5, XMN6, XMP4, XMP5, XMP6, XME4, XME5, XMF6, XMF7, XMF9 |
| PMOS, L = 4 um | XMF1, XMT1, XMO1, XMO2, XMR3, XMR4, XMO3, XMO4 |

Each transistor keeps the schematic's W, L and nf, with the generator's w set to W/nf. XMC1 is split into two instances of 16 fingers each in rows of their own, because its 32 fingers of 16 um would make one row 530 um long. The NMOS devices of a row abut and share their guard rings at VSS, and the PMOS devices abut so that their n-wells merge at VDD. The start-up switch XMS3, its timer and inverter (XMS4 to XMS7) stand together at the right end of the second row, so that BYPASS stays on one short track in the channel above it and needs no spine; a spine beside NF put 36 fF between the two and turned the switch's release into a 5% step of the core current.

## Matching

Matched devices sit next to each other in the same orientation: the PTAT pair XMR1 and XMR2, the output mirror XMO1 to XMO4 with XMR3 and XMR4, XMC2 with XMC3, the three input pairs (XMN2 and XMN3, XMP2 and XMP3, XME2 and XME3), their mirrors, and XMF3 with XMF5. No devices are interdigitated.

Every resistor is a row of res_high_po bars 0.35 um wide at 0.83 um pitch. A 300 um unit is two 150 um bars joined at one end by metal1, so that both of its ends come out on the same side. RD, RT and RCF are serpentines of such units in a row of their own, with the taps ENREF, VMREF and EPREF of RD taken from the joins after units 4, 5 and 8. The sense dividers RX and RY are interleaved unit by unit (RX1, RY1, RX2, RY2 and so on), and so are RLN and RLP. In each interleaved pair the first chain has its unit ends at the bottom and the second at the top, and the units of one chain are joined by metal2 over the ends of the other. RR1 (142 um), RN1 and RP1 (100 um) are two bars each, and RQN, RQP and RE1 (3 um) two bars of 1.5 um each.

The replicas XMQN (W = 100 um, nf = 5) and XMQP (W = 200 um, nf = 10) keep the gain core's finger of 20 um by 0.5 um with vertical gates.

## Wells

XMQN and XMV each sit in a p-well of their own inside one deep n-well. The n-well ring overlaps the deep n-well by 1.03 um inside and 0.4 um outside, a 1.6 um strip of n-well separates the two p-wells, and an n-tap along the bottom of the ring ties it to VDD. XMQP has the generator's n-well, tied to EPREF through its guard ring. Magic extracts none of these junctions, so the SPICE level above carries those on port nets.

| Junction | Nets | Area | Perimeter |
|---|---|---|---|
| p-well of XMV to deep n-well | EN, VDD | 149.8 um^2 | 49.2 um |
| deep n-well to substrate | VDD, VSS | 558.5 um^2 | 94.8 um |
| p-well of XMQN to deep n-well | ENREF, VDD | 167.1 um^2 | 61.3 um |
| n-well of XMQP to substrate | EPREF, VSS | 212.4 um^2 | 63.5 um |

The last two are on inner nets and are not modelled.

## Capacitors

cap_mim_m3_1 is limited to about 30 um a side, so the capacitors above it are arrays of equal units. The schematic lists each unit as an instance of its own.

| Capacitor | Nets, top plate first | Units | Total area |
|---|---|---|---|
| CN1 | GNB, NZ | 4 of 20 x 20 um | 1600 um^2 |
| CP1 | GPB, PZ | 4 of 20 x 20 um | 1600 um^2 |
| CP2 | GPB, VSS | 8 of 24.75 x 24.75 um | 4900.5 um^2 |
| CE2 | EP, EN | 8 of 24.75 x 24.75 um | 4900.5 um^2 |
| CF | NFC, VSS | 16 of 25 x 25 um | 10000 um^2 |

CE1, CT1, CX1 and CY1 are single units as before. In each array the bottom plates are joined by a metal3 bar under the array and the top plates by a metal4 bar over it.
