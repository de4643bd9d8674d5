# Band search kept the farther band of its final pair

The search counted its last SAR trial and the other code of the final pair over 2048 reference periods. One count there is about 1.8 MHz at the /2 output, so whenever the two bands lay within about a count of equal distance the window phase chose the band. On the slow fits the channel N = 30.5193 kept the farther band and locked at 0.722 V (1.32 MHz of bandwidth) instead of 0.461 V (2.45 MHz). The plan's recount over 8192 periods could not be built with the widths it gave, because an 11-bit counter wraps at 2047 and a 14-bit compare of twice 8192 is zero.

The last SAR trial and the other code of the pair are now counted over 8192 periods by a 15-bit counter. A full counter ends the search in cal_fail, and the two counts are summed and compared with twice the target in 16 bits. The earlier five trials count over 2048 periods, so a trial is misjudged only when its code lies within 1.8 MHz of the target, which makes that code the nearest band and keeps it in the final pair. The frequency check before release still counts over 1024 periods. A cold start now reaches ready after 343 to 361 us in the loop model on the committed typical, slow and fast fits at N = 29.28, 30.00 and 30.72, against 183 to 193 us before.

Each of the two counts can be one fb edge out, so the search orders two distances reliably only when they differ by two counts (0.92 MHz) or more. The logic bench places bands k and k + 1 two counts apart in distance, with k odd (k counted first) and k even (k + 1 counted first) and either band nearer. All four cases keep the nearer band. The former search kept band 36 instead of 37 in one of them. The same four cases at half a count apart are listed misses, because there the window phase decides. On the written stimulus loop all four kept the nearer band, and on the committed typical fits one of them did not.

Loop model through the Verilated logic, with the written stimulus loop and the committed fitted parameter files. No process corner applies to the logic.
