=================
KUDAM crossings
=================

1 Runs
======

The shortest bench of each block is run outside CI at the crossings of the specification's ranges that the three
sign-off corners leave out: fast transistors hot at the lowest supply, slow transistors cold at the highest supply,
and both extreme transistor corners with the opposite passive corner. ``make crossings`` (scripts/crossings.py)
writes one configuration for each crossing under build/crossings, copied from signoff/kudam.toml with that corner
alone and no rows, runs ``signoff sim`` on each bench there, and rewrites the table of section 2. A figure outside
its row's limit is marked as missed, and a run that gave no figure is listed below the table.

2 Figures
=========

The table below gives each figure against the limit of its row.

.. table written by make crossings
.. end of the table written by make crossings
