# Cases

| file | contents | how it was made |
|---|---|---|
| rterm_extracted.spice | the delay line's termination as signoff extracts it for the benches | copied from build/signoff/fir4.sim.chain_sp/netlists/rterm.spice after `make` on commit 9f2a406 |
| rterm_5ohm.spice | a termination of 5 ohm in place of 50 ohm | written by hand |
