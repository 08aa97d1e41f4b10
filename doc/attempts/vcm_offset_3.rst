vcm offset, attempt 3: single long pull-ups and a doubled replica
=================================================================

The pull-ups were replaced by single 20/4 um devices, which gave 2.3 mV of sigma over ten seeds, but they moved the mean offset from +0.5 mV to -9.8 mV across the corners. Stacked pull-ups and a replica of two follower fingers did no better, and the larger mirror lowered the replica loop's phase margin.

Result: not kept. The offset is the sum of five groups of similar weight, so the worst of ten seeds falls below 5 mV only with about 2 mV of sigma, which takes more than four times the area of every group and breaks the wake at the first hold. With the offset that remains, bench droop with bypass off gives 0.32 to 0.40 mV at every corner and seed in the clean-clone run of commit 4542ecc, against its 1.2 mV row.
