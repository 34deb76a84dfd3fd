.subckt open A Y
C1 A Y 1f
