# ngspice: timestep too small at one stimulus delay

A periodic pd_msff deck stopped with "Timestep too small ... trouble with node vdd#branch" at a
ck edge at every corner, but only for a d delay of 69.5 ps after ck (69 ps and 70 ps ran). The
same happened with the pulse start moved by 1.3 ps, so it follows the relative timing of the two
sources and not a circuit fault. We offset the swept delays by a fraction of a picosecond in
scratch decks. A bench that sweeps source delays on a round grid can meet the same stop and
should offset its grid.
