"""Trim search of the coarse code at fine code 8, shared by the benches."""

from ..phases import output_frequency_mhz
from ..search import search_code
from ..wrdata import read_wrdata
from . import simulate, trim_values

TARGET_MHZ = 300.0
FINE_MID = 8
SEARCH_NS = 22
SEARCH_START_NS = 8
SEARCH_RUNS = 5

# first guesses of the secant, about the code of 300 MHz at the typical corner
# with the drawn core
FIRST_CODE = 15
SECOND_CODE = 17


def search_coarse(template, environment, fine=FINE_MID, tag="search"):
    """Coarse code nearest 300 MHz at the given fine code, and the table of runs."""

    def measure(code):
        output = simulate(template, environment, f"{tag}_c{code}_f{fine}",
                          {**trim_values(code, fine), "tstop": f"{SEARCH_NS}n"})
        # ph0 alone is enough to steer the search, the final run judges all eight
        time, columns = read_wrdata(output, ["v(ph0)"])
        return output_frequency_mhz(time, columns["v(ph0)"], environment.vdd, SEARCH_START_NS * 1e-9)

    return search_code(measure, TARGET_MHZ, 0, 31, first=FIRST_CODE, second=SECOND_CODE,
                       max_runs=SEARCH_RUNS)
