Second review of the plan: cases
================================

Cases raised by a second reading of the plan and the specification (nothing was simulated by the
review). Each entry says, in the project's words, what the case is, whether it held for the plan,
and where the project now checks it.

Case 1 -- band margin for drift after lock
------------------------------------------

The plan picks a band once, at start-up, with 8·fref in the middle 60 % of the band's control
window. Nothing re-selects a band after lock, so all temperature and supply drift after lock must
fit in what is left of the window: a cold start at −40 °C and 0.735 V, then the supply falling to
0.665 V and the die warming to 125 °C. The osc rows judge each temperature on its own and the loop
bench picks a fresh band in each run, so no row sees the drift.

Held for the plan: yes. Status: not built yet. The bands the ring has now span 26–59 % over the
window (osc and char_ring), far wider than the 15 % the case assumed, but no bench yet measures a
band chosen at one extreme against the other. Listed in ``signoff/pending`` as
``case1_band_drift``; the check belongs in the osc bench (simulate the chosen band at the opposite
temperature and supply end).

Case 2 -- lock window smaller than the ripple allows
---------------------------------------------------

At 437.5 MHz in MDLL mode a 10 mV, 100 MHz ripple within budget moves the FB edge by ±9 ps, and the
static error adds 2.5 ps; a 10 ps effective window then misses near each ripple peak, 32 aligned
cycles in a row never come, and acquisition times out and hops bands although the loop is locked.

Held for the plan: yes. Status: fixed. gc_lockwin's effective window is 35 ps at tt, 48 ps at ss and
27 ps at ff (char_lockwin, six slvt delay stages), all above 25 ps and below Tr/4 = 55 ps at
4.5 GHz. The project's configuration carries the rule as its own row ``lockwin_window``
(``char_lockwin.lockwin_ps`` between 25 and 55 ps at every corner). Adding supply ripple to the
cold-start model run waits for the model bench (``case2_model_ripple`` in ``signoff/pending``).
