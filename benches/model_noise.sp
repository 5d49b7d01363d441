* dialtune model: detector noise from .noise in the track and integration phases

* SUPPLIES
vvdrv vdrv 0 {vdrv}
vvlog vlog 0 {vlog}

* TRACK PHASE
* The strobe is high and the drain sits at 0 V, as at turn-on. The total noise between the
* hold nodes is what the hold capacitors keep when the strobe falls.
vtrack track 0 dc 0 ac 1
xtrack track vdrv clktrack decisiontrack vdrv vlog 0 heldtrack holdrtrack latchtrack legdtrack legrtrack
+ dialtune_detector_probe

* INTEGRATION PHASE
* The strobe is low, so the tail conducts and the hold switches are open. Sources hold both
* inputs at the tap level of a 0 V drain, and the latch clock is held high so that the reset
* devices keep the legs near ground, as at the start of integration.
vheld held 0 dc 0 ac 1
vholdr holdr 0 dc 0
vlatch latch 0 {vdrv}
xlatch zero 0 clklatch decisionlatch vdrv vlog 0 held holdr latch legd legr dialtune_detector_probe
vzero zero 0 0

* KLU gives wrong .noise results, so the Sparse solver is chosen.
.options sparse
.control
set num_threads=1
noise v(heldtrack, holdrtrack) vtrack dec 20 1k 100g 1
let track_noise_v = onoise_total
let track_gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
print track_noise_v track_gain
noise v(legd, legr) vheld dec 20 1k 100g 1
let latch_noise_v = onoise_total
let latch_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
print latch_noise_v latch_gain
.endc
.end
