# BBPD decisions stalling near threshold

With complementary inputs, offsets within a few ps of the threshold left both sense-amplifier outputs part-way discharged for several hundred ps in the bbpd bench at typ. The input pair flips while the latch is still integrating, so the side that started to fall loses its only discharge path through the now-off input transistor. An always-on NMOS between the two input-pair drains restores a discharge path for both sides, and decisions then resolve cleanly at 0.5 ps from threshold. Note that the first clock cycle after the operating point decides about 3 ps differently from every later cycle, so the bench measures the threshold on the second cycle.
