# blk_dac operating points at ff and at ss with -40 °C

The first blk_dac held the running ring's copy, its DAC included, on a supply at 0 V outside the
df/dvtail runs. At ff every operating point of the deck failed (gmin and source stepping, then the
transient operating point), and one run spent over 7 CPU-minutes in them. With the copy's DAC on
vcc and only the ring's cells unpowered, and 1 Tohm from every node, the deck ran at tt, ss and
ff in 2 to 3 CPU-minutes.

At ss with -40 °C the deck still reached no operating point. Without the ring's copy it did, but
the band shifters' cross-coupled latches then landed on either state at code 7, so an operating
point did not show the code.

## Cause and fix

Each level shifter of the band bits and of the preset was a pair of sg13_hv pMOS pull-ups
cross-coupled over two nMOS pull-downs. With both sides weak, the pair had a second state with
both outputs part way up, and at ss with -40 °C the solver settled there. The shifter of the
bias cell's reset had the same form. Each now keeps the cross-coupled pull-up on the side that
drives the mirror, and the other is a long pMOS with its gate on gnd (0.3u/20u, 0.5u/5u in the
preset shifter), which carries 0.5 to 1.2 µA while its input is high. The shifter has one state
for each input, and its edges stay fast both ways.

With the shifters so changed, the code sweeps of blk_dac converge at ss with -40 °C. Its
combiner-sink sweeps, which started every dc sweep of the held inputs from 0 V with vctrl 0.22 V
off vmid, still found no first point there. The bench now takes those three points from one
transient at code 7, the held inputs ramped in 20 ns and vctrl stepped out afterwards. At that
corner the transient's margins lie within 2 mV of dc sweeps that step vctrl at every level of the
inputs (0.164, 0.161 and 0.143 V against 0.163, 0.161 and 0.144 V). A first version of that
transient kept the band sources' search waveform, so the code stepped under it and the margins
wandered by 40 mV. The transient now holds the code at 7.

Runs: `signoff sim benches/crossings.toml blk_dac --corner ss_cold` and `--corner
tt,ss,ff,ss_cold,ff_hot`, schematic, commit 0d66550.
