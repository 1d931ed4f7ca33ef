# A recipe that does not parse: the build must name this file and stop.
def build(:
    pass
