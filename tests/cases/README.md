# Cases

| file | contents | how it was made |
|---|---|---|
| rterm_5ohm.spice | a termination of 5 ohm in place of 50 ohm | written for the weight solver's refusal |
