# First loop gains

The first tracking gains (kp 20, ki 20, IIR shift 2) came from a linear detector model. On the behavioural loop they missed 100 ppm over the last 32 cycles in many start phases (worst 217 ppm over 96 runs) and lock rose as late as cycle 158. The detector is a staircase with steps of about 52 ps, and an integral zero only four times below the bandwidth drove the phase across several steps in a slow limit cycle. Moving the IIR onto the proportional path alone changed little.

Fix: kp 14, ki 4 and IIR shift 3, which put the integral zero fourteen times below the bandwidth and smooth the pattern's ripple on the proportional path.
