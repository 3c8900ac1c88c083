# kick_tau, attempt 1: decoupling the bias node

Row kick_tau, at most 0.7 ns at ss_cold. Kick bench, schematic follower pair with its bias cell and the bench's SAR model.

The SAR kick couples into the sources' gates through their Cgd, and the bias node then pulls the follower current down while the output recovers. A MIM capacitor from pbias to vdd of 2.5, 5 and 10 pF gave 0.720, 0.709 and 0.704 ns with the source at 60 times the diode, and the nonlinear error fell to 0.024 mV. None of them reached 0.7 ns, and the capacitor was not kept, because the 10 uA leg must then move 3 pC or more at wake-up, which added over 300 ns to the wake-up time.
