# LMS stopped short of the DTC gain at the higher pump current

After the pump table moved to a nominal loop of 550 uA, the logic bench's case with a DTC step of 0.76 times the typical table (N = 29.37) ended with a gain of 1667 against the ideal 1702, 2 % low, and the logic_bench row read one failure. With the table of the 500 uA loop and the same parameter files the case ended at 1701. Each LMS pass ran 2048 feedback cycles, coarse then fine, and the gain stood at 1667 when the fine pass ended, with no further change after lock.

## Cause

The sign of the sampler's decision follows the loop's own phase error as well as the DTC error, and a loop with more gain corrects more of the DTC error before the sampler sees it. The LMS steps therefore agree in sign less often and the gain moves more slowly towards its end value. With 8192 cycles a pass the same case reached 1700, so the gain was still converging, not biased.

## Fix

Each LMS pass now runs 4096 feedback cycles (`LMS_STEPS` in `rtl/dpc_lms.sv`). Both pairing cases end within 0.2 % of the ideal gain (924 against 924, 1700 against 1702), all 67 cases of the logic bench pass, and the cold start on the default channel takes about 183 us instead of 150 us (loop model, the typical, slow and fast parameter files of 21 December, `signoff sim` of the logic bench and `dpc_model figures`).
