# Design notes

Each failure met while building the first cut, with its cause and fix. Runs named here are plain ngspice
runs of the schematic made while designing (one block or the core at one corner), not CI runs, unless
they say so.

## Weak-pull-up device rejected by the models at ss, -40 C
- Seen: every ss_cold run of the core stopped with "Fatal: Pclm is not positive" for the BIAS_OK pull-up
  (pfet_01v8 W=0.42 L=20).
- Cause: that W/L falls in a model bin whose parameters go out of range at ss, -40 C.
- Fix: two W=0.42 L=10 devices in series (same current, about 0.5 uA); runs at all three corners.

## Standard-threshold PMOS loads starve the error amplifier at 1.62 V
- Seen: hand sweep at tt: pfet_01v8 W=4 L=4 needs Vsg = 1.18 V at 1 uA (its |Vth| is about 1 V).
- Cause: with that load OUT1 sits 1.18 V below VIN, 0.44 V at VIN = 1.62 V, under the pair's source
  (about 0.3-0.4 V plus Vdsat): the output-side pair device would run in triode.
- Fix: the OTA's mirror load and the common-source stage are pfet_01v8_lvt (Vsg 0.66 V at 1 uA); the
  stage has the load's current density so that OUT1 sits where the mirror does.

## The detector's copy into CCN was on at idle and pinned the loop
- Seen: core at tt, no load: VOUT 0.376 V, GATE at 0 V, CCN 0.2 V above OUT1.
- Cause: the dead-zone mirror (L = 1) drew 1.9x its width ratio at 1.4 V of drain (DIBL), more than its
  PB feed, so the copy PMOS sourced about 2 uA into CCN; through Rz that held OUT1 high and the stage off.
- Fix: L = 2 for the detector's mirrors, a feed of twice the dead-zone mirror's idle current, and a
  standard-threshold copy PMOS (a lvt copy still leaked 8 nA, about 0.8 mV of output offset). CCN and OUT1
  now sit within 0.1 mV at idle.

## A lvt boost switch leaked onto the gate at ff, 105 C
- Seen: loop_ac-style run at ff_hot, no load: VOUT 1.010 V, loop gain 24 dB at DC, OUT1 near VIN.
- Cause: the boost's series switch (pfet_01v8_lvt, W=20 L=0.35) leaked several uA into GATE with
  Vsg = 0 at 105 C; the stage's 5 uA sink could not hold the no-load gate (about 0.49 V there).
- Fix: a standard-threshold switch (pfet_01v8 W=20 L=0.5). DC gain 64 dB at ff_hot, no load.

## The boost's CCN sink pulled the gate down
- Seen: core at tt, 100 pF, 0 -> 10 mA with a stand-in comparator: VOUT fell to 0.459 V; GATE dropped
  from 0.71 to 0.30 V when the boost fired.
- Cause: the CCN sink was an NB mirror, larger than Cc / (Cc + C_gate) of the PB-mirrored gate current;
  with Cc (8 pF) far above C_gate, CCN carried GATE down with it.
- Fix: the CCN sink is a copy of a replica of the PMOS that feeds the gate, at 3/4 (below the 0.84 that
  the capacitor ratio gives), so it tracks the gate current over corners and can never outweigh it.
  Undershoot 97 mV in the same run.

## A short poly sense resistor halved the boost
- Seen: undershoot grew from 97 to 135 mV (tt, 100 pF, stand-in comparator) once a sense resistor went
  into the boost's source.
- Cause: res_high_po_0p35 l=0.5 is 1.46 kOhm (its ends dominate), 60-90 mV of degeneration.
- Fix: res_high_po_2p85 l=1 (257 Ohm at tt), and the limiter widened to W=60 (about 90 uA at tt).

## ngspice control: '>' in a let is a redirect
- Seen: the start-up bench printed no final code ("ambiguous output redirect").
- Cause: in a .control block, `a > b` is read as output redirection.
- Fix: the benches use `gt`, `ge`, `le`.
