# zamtune

zamtune is the anti-alias filter of a duty-cycled vibration-monitoring chip for industrial
motor drives. It is a fully differential third-order elliptic low-pass filter with a 1 MHz
corner, built on IHP SG13G2 from 1.2 V sg13_lv transistors, rppd resistors and cap_cmim
capacitors. A doubly terminated LC ladder is simulated by a leapfrog OTA-C ladder of eight
identical source-degenerated gm cells. A master loop balances a replica gm cell against a
switched-capacitor resistor clocked at 4 MHz, and the control voltage it finds is kept on the
integrating capacitor through power-down, so the filter is tuned again within 10 us of enable
without a fresh lock.

```
                 +-------------------------------------------+
   inp, inn ---->|  ladder: gin_a gin_b gr1 gy1 gy2 gy3 gy4   |----> outp, outn
                 |  gr3, C1 CL C3 and the C2 coupling pair    |
                 +---------------------^---------------------+
                                       | vc
   clk --[and2 en]--> phase_gen --+    |
                                  v    |
                 +-------------------------------------------+
                 |  tuning: replica gm cell, chopper,         |
                 |  SC resistor, hold switches, Miller        |
                 |  integrator (Cint 20 pF), ripple filter    |
                 +---------------------^---------------------+
                                       | hold, chop
   en, wake_count ---> wake_sequencer -+--- bias_en ---> bias_gen ---> vcm, biases
                                       +--- ready
   ibias (10 uA) --------------------------------------> bias_gen
```

## Quick start

You need the `signoff` command on the machine; it is the project's sign-off, and only a run
whose last line reads SIGNOFF PASS is signed off. The two commands below do all the set-up
on a fresh machine.

```
make main    # the whole circuit at typical, from enable with an empty hold, printing its figures
make test    # build from source, the Python tests, then signoff run on each configuration
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential signal, 200 mVpp full scale, common mode at vcm |
| outp, outn | output | differential signal, common mode at vcm, load 200 fF per side |
| vcm | output | common-mode reference for the driver, high impedance |
| ibias | input | 10 uA reference current sunk by the IP, held at vss in power-down |
| clk | input | 4 MHz clock |
| en | input | 1 active, 0 power-down |
| wc0 to wc5 | input | wake_count, clock cycles from enable to the hold release (8 at least) |
| ready | output | high once the hold is released and the loop runs |
