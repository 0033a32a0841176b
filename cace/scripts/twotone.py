# ------------------------------------------------------------------------------
# twotone.py    IIP3 of a CACE run of the twotone template
# ------------------------------------------------------------------------------

# CACE calls postprocess once for each run, with the run's conditions. The
# figures come from the bench's own post script, which reads the waveform
# that the deck wrote into the run folder; a run that it refuses raises, and
# CACE then records the parameter as an error.

from hokvane.bench.twotone import run


def postprocess(results, conditions):
    figures = run(conditions["simpath"])
    return {name: [value] for name, value in figures.items()}
