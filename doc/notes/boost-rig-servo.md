# Boost bench servo and hold

The first boost bench drove the rig's load gates from an unbounded current-controlled source, and the operating point settled with vlg at 49 V, where gate tunnelling in M7 carried the branch current. The servo is now a tanh-limited B source, so only the intended solution is in range. With a 1 GH hold the servo was still active at 10 Hz and appeared in parallel with the output, so gs_boost_p's boosted output resistance read 1.2 MOhm instead of 8 MOhm. The holds are now 1 TH, which keeps the servo out of every small-signal figure.
