# Datasheet: fractional-N audio clock PLL, SKY130

The PLL multiplies a 50 MHz reference by N = 9.0 to 12.0 (24-bit fraction, MASH 1-1) to give 450 to 600 MHz. Its
ring oscillator runs from its own 1.5 V regulator, and everything else from 1.8 V. This sheet gives what has been
simulated so far. Every figure names the run that made it and says where it comes from: all figures here are from
schematic netlists with junction areas and estimated wire loads. Nothing is drawn yet, so no figure is from an
extracted layout, and none is from the loop model, which is not built yet.

## Pins

| pin | direction | description |
|---|---|---|
| `ref_in` | in | 50 MHz reference, 1.8 V CMOS |
| `vref` | in | chip reference voltage, 1.2 V, through its source resistance (about 10 kohm) |
| `clk_out` | out | output clock (reference until lock, then the loop clock), drives 200 fF and a flip-flop clock pin |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `band[2:0]`, `ss[2:0]`, `p[2:0]`, `hold`, `preset[1:0]`, `sel`, `mux_reset` | in | from `pll_ctrl` |
| `ref_clk`, `div_out`, `ack` | out | to `pll_ctrl` |
| `vctrl` | analog | control voltage, for test |

## Results against the specification

RESULTS_ROWS

## Blocks

BLOCKS

## Open items

Every row not yet met, and every part of the specification not yet built, is listed in `signoff/pending` with its
reason.
