Dead-time generator
===================

The dead-time generator is not built yet. This page holds the rules that its design and its
bench must follow (kuntrim design review, findings R2-1, R3-1 to R3-3 and R3-9).

The generator turns the clock IN into two drives for the half-bridge pre-driver, HS and LS,
which must never be on together. Two cross-coupled NOR gates make the drives, HS from the
inverse of IN and LS from IN, and a delay cell in each feedback path sets the dead time, 10 ns
on both edges at the typical corner. The delay cells are current-starved inverters with a MOS
load, sized by kuntrim with the delay equations of the ring stage.

======= ========= ========================================
Port    Direction Description
======= ========= ========================================
VDD     supply    1.2 V
VSS     ground
IN      input     clock from the burst gate
HS      output    high-side drive, to the level shifter
LS      output    low-side drive
======= ========= ========================================

Design rules
------------

The clock can be cut at any phase, by EN low resetting the oscillator's flip-flop or by the
burst gate, so a pulse of IN can have any width.

- Each feedback delay passes the other drive's turn-on at once and delays only its turn-off.
  The copy of HS that holds LS off rises within a gate delay of HS and falls a dead time after
  it, and the same holds for the copy of LS.
- Every turn-off must reach the NOR gates before any turn-on. IN on its way to the LS gate and
  its inverse on its way to the HS gate each pass a small cell that passes rises at once and
  delays falls. At the slowest corner that delay exceeds the inverter delay of the inverse, the
  fast path of the feedback cell and the rise time of the NOR gate together.

Bench rules
-----------

- The bench drives IN with a regular 1.5 MHz clock and with single high and single low pulses.
  Pulse widths run from 10 ps to 200 ps and from zero to three dead times, and around each
  corner's own turn-on time of the opposite drive in steps of 25 ps or finer, because a cut
  that lands there opens a window only tens of picoseconds wide. The widths follow the dead
  time measured at each corner, not the typical 10 ns.
- dead_time_min_ns is the shorter gap, at VDD / 2, between one drive falling and the other
  rising on the complete edges of the regular clock.
- A second figure is the largest value over time of the lower of V(HS) and V(LS) over every
  pulse, which must stay below 0.3 V. A gap measured at VDD / 2 alone passes two drives that
  sit together just under half the supply.
- The cut-pulse search also runs at the skewed corners sf and fs at -40 C, where the review's
  stand-in overlapped most.
