# Replica moved 94 element LSBs in one change

After the reference came back at 450 MHz from a lock at 500 MHz, the re-search loaded its start point
(4 x (A+B)) straight from the old r, a step of 94 element LSBs or about 10% of a period in one code
change. Such a step narrows one replica pulse by the same amount. Every move within a band now goes in
steps of at most 24 element LSBs (three master codes, the master's own pace over one protocol cycle), for
the follow mode and for the approach to a search or check as well. A change of band still loads band and
r together, since the new pair is close in delay to the master's.
