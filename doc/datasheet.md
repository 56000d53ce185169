# riedge datasheet

riedge is a bang-bang digital PLL on SKY130 that multiplies a 100 MHz reference by 6, 7 or 8
and hands eight phases, 45 degrees apart, to the byte lanes of a DDR PHY read path. It runs
from 1.8 V ±5% between -40 and 125 °C. Every figure below names the run that made it and
whether it comes from the schematic (with estimated wire loads), the model or an extracted
layout. Nothing is drawn yet, so no figure is extracted, and the model is not built yet.

## Analog top (`riedge_analog`)

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5% |
| `ref_in` | in | 100 MHz reference from the board |
| `bias_en` | in | bias enable from the logic |
| `dco_en` | in | ring enable; low holds the ring still |
| `band0`..`band4` | in | band code, binary; a higher code is slower |
| `ft0`..`ft14` | in | fine code, 15 thermometer units of 16 LSB |
| `fb0`..`fb3` | in | fine code, 4 binary LSBs |
| `ratio0`, `ratio1` | in | divide ratio: 00 for 6, 01 for 7, 10 for 8 |
| `div_rstb` | in | divider reset, low holds `div_clk` low |
| `refclk` | out | buffered reference, the logic's clock |
| `early` | out | 1 when the divider edge came before the reference edge |
| `div_clk` | out | divided clock to the logic's frequency counter |
| `p0`..`p7` | out | lane phases, 50 fF each |

## Logic (`riedge_ctrl`)

The register interface is synchronous to `refclk`: `reg_sel reg_write reg_addr[3:0]
reg_wdata[7:0] reg_rdata[7:0]`. Read data is valid one cycle after the select.

| Addr | Name | Bits (reset) |
|---|---|---|
| 0 | CTRL | [0] enable, [2:1] ratio code (2, divide by 8), [3] restart, self-clearing, [4] monitor enable |
| 1 | STATUS | [0] lock, [1] loss of lock (sticky, write 1 to clear), [2] cal_fail, [6:4] sequencer state |
| 2 | BAND | [4:0] band code (16) |
| 3 | FINE | integer byte of the fine code (128); a write applies the fraction staged at address 10 |
| 4 | GEAR | [1:0] forced gear (0 none, 1 coarse, 2 fine), [2] gear-shift enable, [3] track from presets, [4] hold (0x04) |
| 5 | KP | [2:0] coarse shift, [6:4] fine shift (0x70); Kp = 16 >> shift |
| 6 | KI | [2:0] coarse shift, [6:4] fine shift (0x70); Ki = 1/8 >> shift |
| 7, 8 | FREQ | divider edges in 1024 reference cycles; reading 7 latches 8 |
| 9 | DCM | reads 0 until the duty-cycle monitor is built |
| 10 | FINE fraction | top 8 of the 12 fractional bits (0); a read of address 3 latches it |

The gear shift halves Kp and Ki together every 32 reference cycles, seven times, from Kp 16
and Ki 1/8 to Kp 1/8 and Ki 1/1024. Lock is declared only in fine gear, when a 64-cycle
window counts 128 divider edges within ±1 and holds no run of equal decisions of 48 or more.

## Performance

Figures at tt, 800 MHz, from `signoff run` in CI on a clean clone of commit ff28a81 (schematic
with estimated wire loads). The README's results table gives every row at every corner.

| Quantity | Figure | Bench |
|---|---|---|
| range at tt, band 31 fine 255 to band 0 fine 0 | 349 to 1240 MHz | `dco_bands` |
| band and fine code for 800 MHz | band 6, fine 131.30 | `loop` |
| fine LSB | 0.058% | `loop` |
| power, eight lanes at 50 fF, logic excluded | 4.94 mW | `loop`, transistor run |
| deterministic jitter, lane 0, ten cycles | 8.3 ps pk-pk | `loop`, transistor run |
| reference spur, lane 0, ten cycles | -38.8 dBc | `loop`, transistor run |
| static phase offset, divider late at the pins | 92 ps | `loop`, settling run |
