# Icarus in the loop run

With the logic in d_cosim through Icarus (ivlng), the whole-loop deck slowed to about 10 s of CPU per
simulated ns as soon as the logic was clocked; with the logic's clock held low, or with the logic replaced
by fixed sources, the same deck ran at about 2.5 s per ns. A stack sample showed ngspice's thread busy in
ivlng's step() while the vvp thread waited. The loop bench now builds the logic with Verilator through
ngspice's vlnggen, which runs in ngspice's own thread: 21 ns took 54 s, as without the logic. vlnggen
orders ports by name and takes at most 64 bits a port, so the bench wrapper has one input vector and two
output vectors, and the bench checks the order in the generated header. The cocotb benches keep Icarus.
