# Loop released a cycle late after reset

Adding the asynchronous freeze to sscg_logic, its release synchroniser was first fed from the already synchronised reset. It then released two cycles after that reset, one cycle after the first idle cycle had ended, and tb_taps found realign[0] falling a cycle late after reset.

Fix: the freeze synchroniser takes the raw reset combined with freeze, so it releases together with the loop's own reset synchroniser.
