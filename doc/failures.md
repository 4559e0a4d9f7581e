# Design failures

Each entry gives what failed, its cause and its fix.

## DAC codes low at fs and 100 C

The codes read up to 18% low at fs, 1.62 V and 100 C. The code transmission gates and the gate pull-ups were minimum-length devices, and their subthreshold leakage pulled about 0.35 uA into VBP when hot. They are now 0.5 um (gates) and 1 um (pull-ups) long, and the worst code error at fs is 5.2%.

## Discharge raced the capture edge

The array read 16 wrong bits at tt: a whole word of 0s and a word of 1s where the checkerboard was expected. DIS rose a delay cell after RP fell, but the kit's delay cells give only 0.2 to 0.4 ns on a falling edge, and the capture clock, loaded by 16 flops, rose about as late. The flops then saw SO falling with the bitline. DIS now rises three delay cells after RP falls, and the wordline is held two cells longer again.

## Trapezoidal ringing hid the timing

With the trapezoidal method and 0.5 ns steps, the control signals rang by about 50 mV from step to step and edges were resolved only to 0.5 ns. The 20 kohm bitline read 0.09 V at capture against 0.20 V with the Gear method. Every bench with the macro now uses Gear integration and steps of 0.2 ns or less.
