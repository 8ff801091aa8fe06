# The register map and the logic disagreed on lol and cal_fail

The map said lol follows HYST_LIMIT updates without the pattern. The logic needs HYST_LIMIT + 1, and we
keep that, because a three-value pattern has one update without a verification between two that pass.
The map now says so. cal_fail used to clear when enable was written 0, while the plan keeps it until
reset. The sequencer now stays in its fail state until rst_n. The case lol_and_cal_fail_rules counts the
updates to lol at HYST_LIMIT 0, 1, 3 and 7 and toggles enable after a cal_fail. held_replica_1000_updates
now counts every change of r, including those where rep_valid has already fallen.
