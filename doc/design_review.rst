Design review: cases from a second review of the plan
=====================================================

Cases that held for the plan, each in brief, with where the project handles it.

Merge and library defaults (case 6)
-----------------------------------
A cell that inherits a limit from a library-level ``default_*`` attribute would silently take
the first library's default after a merge. ``cusp.liberty.ops.merge`` writes each differing
inherited value (after unit conversion) onto the affected pins or cells of the library whose
default is not kept, and refuses defaults that cannot be written there. Tests:
``tests/test_liberty_merge.py`` (``default_max_transition`` 1.5 ns against 0.75 ns, both orders
of the two files).

The other five cases (dlclkp_2 GATE immunity across a CLK edge, the runt-clock and latch setup
rules, signoff of the committed library, constraints and immunity at every side state, the
delay-only kit median) concern parts not built yet; each is a row of ``signoff/pending``.
