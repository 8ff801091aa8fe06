# Icarus 13 crashes on initialised locals in automatic functions

The first reset testbench crashed vvp with a segmentation fault before printing anything. The cause was
an automatic function with an initialised local (`int unsigned pick = $urandom % 4;`) and returns inside
a case. Declaring the local, assigning it on the next line and assigning the function name avoids it. The
RTL has no automatic functions, so only testbenches are exposed.
