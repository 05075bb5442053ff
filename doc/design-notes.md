# gigacascode-lna: design notes

Each note records a design failure met while sizing the first cut, with its cause and its fix.
Figures named "tuning sweep" come from hand-run ngspice decks of the same circuit with the kit's
corner libraries (typical unless named), outside the project; figures named by a bench come from
`signoff sim signoff/lna.toml BENCH` on the schematic.

## 1. Replica drew half the core current

The first replica had twice the width meant for a ratio of 19 and finger widths unlike M1's. The
supply current read 1.86 mA instead of about 4 mA (tuning sweep, tt). The cause was a slip in the
replica's width. The fix makes the replica two fingers of exactly M1's finger width, so that the
ratio is a count of fingers (48 to 2).

## 2. S21 short of its budget at 3.8 mA

With Lg at most 2.5 nH, Ld at most 1.3 nH, 3.8 mA and both ports matched, the best S21 over the
band found by a search over every size was 12.1 dB at tt (tuning sweep), 3 dB under the
architecture's 15 to 17 dB. With Ld of 1.75 nH it was 12.7 dB at tt and 11.6 dB at ss_hot,
failing the 12 dB row.

The cause is the device. At L = 0.13 um and 3.8 mA, gm is 25 mS at W = 60 um and 41 mS at
W = 200 um, with Cgg of 80 fF and 244 fF (tuning sweep, .ac at 5.25 GHz with the drain at AC
ground). Cgd is about half of Cgg at this length. With Cgs + Cex fixed near 300 fF by Lg + Ls,
fT' stays near 20 GHz, and the gain is (fT'/f0)^2 R' / (4 x 50 ohm) less the input network's loss.

The fix takes three steps:
- Ld goes to 1.9 nH (Rp 772 ohm), the most below its 2.1 nH self-resonance limit.
- Lg goes to 2.63 nH.
- The mirror ratio goes to 24, which puts about 4.2 mA in the core (4.38 mA from the supply at tt).

The sizes were then searched for the best worst-case S21 over tt, ss_hot and ff_cold together.
The result is S21 of 14.51 dB at tt and 13.39 dB at ss_hot (sparams bench). The NF cost of the
longer Lg is small: 1.98 dB at tt and 2.39 dB at ss_hot (noise bench).

## 3. Capacitor corners detune the tanks

At cap_wcs and cap_bcs every MIM moves by 10 %, and both tanks move by about 5 % (260 MHz). The
output tank has a loaded Q near 6, so at ss_hot S21 at the worst band edge is 0.5 dB below its
value at 5.25 GHz. S22 rose from -14.6 dB at tt to -9.4 dB at the three other corners (sparams bench).
No fix is possible without a lower tank Q, and so less gain. The worst case was instead made part
of the sizing search of note 2, and S22 is held to a project row of -8 dB at every corner.

## 4. Cex came out near zero when W was free

In the sizing search with M1's width free, Cex shrank to its smallest plate, because a wider M1
gives more gm for the same current and its own Cgs fills the 300 fF. A fixed width of 100 um
with Cex of 27 fF cost about 0.3 dB of S21 at tt, and 80 um with 58 fF about 0.9 dB (tuning sweep). The
search was then bounded to keep Cex at 20 fF or more. It settled at W = 163 um and Cex = 23 fF,
a little under a tenth of the input capacitance. Cex stays the element that trims the input Q,
and with it the noise match and the 50 ohm match, without resizing M1. The sourcepull bench
(a 5 x 5 grid of source impedances at 5.25 GHz, fitted to the four noise parameters) puts Zopt at
51.7 - j3.3 ohm at tt and 49.7 - j2.9 ohm at ss_hot, so the noise figure with a 50 ohm source
is 0.003 dB above NFmin at tt and at most 0.005 dB above it at any corner. The project's row
noise_match holds that excess to 0.2 dB at every corner.

## 5. No wire load on internal nets

netlist/lna_core_wires.sp has the core's ports and nothing else, so the gate net g and the
cascode node mid get no wire estimate on the schematic. Their capacitance will come with
extraction. The port nets in, src, drain and out get 10 to 15 fF each.
