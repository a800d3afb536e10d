Model sampling instant on an IF input
=====================================

The model bench compares the model with the transistors on static levels only, where the instant at which the plates are frozen does not matter. On a 69.84 MHz sine (447 cycles in 64 conversions, 0.49 V) the input moves by up to 0.215 mV/ps, so the sampling instant sets the held input of every conversion. Each side's residue was fitted to the source sine with its own input gain, delay and offset, the delay taken from its own p1e fall at half swing. The model's delay was 118, 149 and 119 ps at typical, slow and fast, where the transistors gave 157, 200 and 139 ps. Against the clock, the model sampled 1 ps early at typical, 23 ps late at slow and 24 ps early at fast, which is 5 mV of input at the sine's zero crossings.

Three faults added up to these figures:

- The bottom-plate switch opens 40 to 64 ps before p1e crosses half the supply. Its on-resistance rises through the whole edge before it cuts off, and at slow, with its source at VCMX and the threshold high, it cuts off above half swing. The model froze the plates exactly at the half-swing crossing that the phase generator bench measures.
- The model testbench started its clock edge at 5.0 ns, while every phase time is measured from the half-swing crossing of the benches' 100 ps clock edge at 5.05 ns, so the model's phases ran 50 ps early against the sine.
- The sampler tracked the input in 20 ps steps that began at the p1e rise, and froze at the last step before the p1e fall. That added 0 to 20 ps of delay, according to where the fall landed on the grid at each corner, and the sampler read an input that was half a step old.

Fix: a sampling delay bench (``sampling_delay``) drives the MDAC's bottom-plate switches from the phase generator, with the flash's reset gates and the wire of the stage on p1e, and samples a 0.1 V/ns differential ramp across the p1e fall of period 1. Its p1e falls within 6 ps of the stage's at each corner. The settled summing nodes, scaled by the share of a later input step that they follow, give the sampled input, and so the delay of the whole input network from the p1e fall. The model takes its p1e fall from this bench, and opens the bottom plates at that delay less the network's time constant (-47, -64 and -40 ps at typical, slow and fast). The sampler now solves the RC exactly between input steps, with the input taken as linear between them, so the grid puts no delay into the sampling instant. The testbench clock rises at 5.05 ns.

.. list-table:: Fitted delay and the largest per-conversion difference of the two residues
   :header-rows: 1

   * - Corner
     - Transistors, ps
     - Model before, ps
     - Model after, ps
     - Difference before, mV
     - Difference after, mV
   * - typical
     - 157.2
     - 118.4
     - 158.5
     - 0.031
     - 0.031
   * - slow
     - 199.9
     - 149.1
     - 203.0
     - 0.137
     - 0.137
   * - fast
     - 139.1
     - 119.2
     - 139.1
     - 0.045
     - 0.045

Against the clock, the model now samples within 3 ps of the transistors at every corner. The per-conversion difference did not move, because each side's delay and gain are fitted before the residues are compared. Note that a fit of the delay alone leaves 1.8 mV on the model's residue and 2.0 mV on the transistors' at slow, since the input network takes 0.17 to 0.19 % of the input amplitude at 70 MHz. A comparison on an IF record must therefore fit the gain as well. The model's fitted gain stays 0.00016 to 0.00018 above the transistors' at every corner.

Runs: ``make model-if`` on commit d4f3bee for the transistors and the model after the fix, and the model of commit ba64d1f on the same transistor records and block benches for the model before. The model bench at typical (``signoff sim signoff/benhold.toml model --corner typical``) gave the same figures on both commits: largest per-conversion difference 0.015 mV, model residue error 0.27 mV and agreement 0.003 mV.
