Smoke deck passed with its figures missing
==========================================

Seen
  The first ``make -C rtl smoke`` printed ``smoke_failures = 0`` while the
  codes, ``out`` and the strobe count were blank, and the run folder held new
  files named ``half`` and ``0.01)``.

Cause
  In the ngspice control language, ``>`` and ``<`` in a ``let`` line are output
  redirection. Each comparison wrote a file and left its vector undefined, and
  the failure count, built up over several lines, kept its starting value of 0.

Fix
  The deck compares with ``gt``, ``lt`` and ``ne``, and forms the failure count
  in one expression, so a missing figure leaves it unset and the target fails.
  Both cases were run once: a wrong expected code gives ``smoke_failures = 1``
  and a failed measure gives a blank count.
