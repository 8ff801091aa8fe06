# Replica probes took four updates

The first replica search read the monitor on the edge after upd fell and chose the next probe there, but
the code-word port only stepped to a new target on the following edge, so each probe cost four updates
where the protocol allows three. The replica selection is now a two-process state machine, and the port
steps toward the target chosen on the same edge (code at n, upd at n+1, reading and next code at n+3).
