Output common mode set by the replica reference
===============================================

In the sign-off run of 2026-12-20 the output common mode sat 25 mV above VCM at typical and up to 55 mV above at fast, and spread with a sigma of about 15 mV under mismatch at the slow corner. The refreshed capacitors of the CMFB store VCM against vcmref, so the loop settles where its control voltage cmgate equals vcmref plus the output error. vcmref came from a replica diode, and every error of that replica, or of the tail and sink mirrors against it, reached the output common mode undivided.

Fix: vcmref follows cmgate through a two-stage unity-gain buffer inside the OTA. The refreshed capacitors then store VCM against the control voltage that the loop itself settles to, the loop's DC gain divides the mirror errors, and what remains is the offset of the buffer. The buffer has two stages because a single stage with its output at cmgate, while its mirror diode sits at one VGS, had a systematic offset of +6 mV at slow and -10 mV at fast. Its input pair sets the spread: a W 4 L 2 pair gave a sigma of 4.6 mV, and the W 12 L 3 pair gives 2.8 mV.

Runs: ``signoff sim signoff/benhold.toml ota_loop --corner slow --samples 20`` with each pair size (figure ``cm_offset_mv``). The single-stage offsets are from the operating point of that buffer alone at the slow and fast corners, while the buffer was designed.
