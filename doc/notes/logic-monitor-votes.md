# One noisy monitor reading put r two LSBs low

With 0.8 ps of monitor noise and a 2.5 ps element LSB, the code just below the crossing reads "too short"
with only about 2 sigma of margin. Reading the monitor once per probe let one wrong decision move the
result to the code below it, 5 ps from the best code, in about one run of thirty seed offsets. Each probe
now uses the decisions at n+2 and n+3, which both see the new code and cost no extra update, and takes a
third one at n+4 only when they disagree. With that, 90 seed offsets of the logic bench pass.
