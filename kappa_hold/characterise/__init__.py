"""The characteriser, by table kind: run (waves, decks and the ngspice run of a task), delay,
constraint, pulse, inputs and leakage tables, plan (tasks and the budget by count) and pool (the
run of every task). Command line: python -m kappa_hold.characterise [CELL ...]"""
