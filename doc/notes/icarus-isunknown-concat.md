# Icarus 13 reports known port nets as unknown in a concatenation

The first settling bench stopped at its first update with "unknown logic output", although every output
of `dabtap_ctrl` printed as a known value. `$isunknown` returned 1 on the concatenation of the outputs
and 0 on each of them alone. A four-line case shows it: `$isunknown({o, p})` gives 1 where `o` and `p`
are nets driven by a submodule's ports and both are known, while a concatenation of variables gives 0.
The bench now tests the XOR reduction of the concatenation against `1'bx`, which any x or z bit makes
unknown.
