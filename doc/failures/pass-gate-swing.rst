Gate swing of the pass device
=============================

The undershoot budget assumed a slope factor n of 1.40 to 1.43 for pfet_01v8. The kit's models give about 150 mV per decade between 0.1 and 1 uA/um at L = 0.15 to 0.18 um and 27 C, which is n of about 2.5. The gate swing from 0.5 to 10 mA is therefore 193 mV at tt and 242 mV at ff_hot for 15 mm at L = 0.18 um, whatever the width, because the device is already in weak inversion at 0.5 mA. With eta of 0.91 the undershoot comes to about 200 mV at tt and 250 to 265 mV at ff_hot, over the specification's 200 mV. A wider device or a larger Cc cannot recover this. It is not mended in the pass stage and stands open for the architecture.
