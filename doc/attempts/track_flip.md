# track_flip: three attempts

The row asks for the first decision of a conversion of +1 mV after a track-state output of about
-50 mV, and of -1 mV after +50 mV, to be right at ss_cold. The bench shifts one opamp load (xm7a)
by 8 mV with `alter` to make the track-state output. Each attempt below ran
`signoff sim signoff/gaydiv.toml track_flip --corner ss_cold` on the schematic, on 2026-12-24.

| attempt | change | track output, shifted down / up | r0 at the strobe, down / up | wrong decisions |
|---|---|---|---|---|
| 1 | the auto-zeroed opamp as landed, output CM 66 mV below vcm | -1615 / -63 mV | -20.6 / -1.48 mV | 2 of 2 |
| 1, after the latch fix (F30) | as 1 | -1612 / -63 mV | | 1 of 2 |
| 2 | the CM servo (F22): output CM -9.6 mV off vcm at the first search trial | -1612 / -63 mV | -158.8 / -1.27 mV | 1 of 2 |
| 3 | as 2, with the auto-zero followers about 40 mV higher (W 40, 2.5 uA sinks) | -1612 / -63 mV | -156.5 / -1.19 mV | 1 of 2 |

The best figure is one wrong decision of two (attempts 2 and 3). Attempt 3 was not kept.

## What the attempts show

At tt the shifted-up case gives +52.7 mV, as the auto-zero should. At ss_cold both cases sit
about 110 mV lower, and the shifted-down case then runs to the rail. Neither the output CM nor the
followers' headroom moved the figures at all, so the loop's range is not what limits it. The
track output is read after the auto-zero switches and rst have opened, so their opening at
ss_cold is the next suspect: a run that saves the outputs and the storage nodes around that edge
at ss_cold would show it. The row stays a listed miss with its best figure.

## After clkgen's new end of track

clkgen now opens the auto-zero at the rising edge that ends track (F37), which the design review's
G5 expected to remove the rail. track_flip at ss_cold still gives one wrong decision of two:
-1612 mV in track and -155.3 mV for r0 in the shifted-down case, -65.0 and -0.98 mV in the other
(signoff sim, 2026-12-25). A rerun of the shifted-down case with az saved shows az closed from
430 ns until the edge while the output sits at -1611 mV, so the rail is the closed auto-zero loop's
own state at ss_cold, not a drift after az opens. That run is the first step of a fourth attempt,
not one.
