"""A candidate's cost does not depend on the batch it is costed in"""

import numpy as np

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.optimise import LOCAL_CC_STEP, Sizer
from aitsizer.size.spec import DEFAULT, read

# the start and its first single steps, costed together and one at a time
MOVES = 20


def test_batch_and_single_costs_agree_to_the_last_digit():
    sizer = Sizer(read(DEFAULT), TABLES, log=lambda *_: None)
    start = sizer.space.start()
    candidates = [start]
    for index, value in sizer.space.steps(start, LOCAL_CC_STEP)[:MOVES]:
        trial = start.copy()
        trial[index] = value
        candidates.append(trial)
    batch = sizer.costs(np.stack(candidates, axis=1), sizer.all_vcms)
    alone = np.array([sizer.costs(candidate, sizer.all_vcms)[0] for candidate in candidates])
    differ = np.nonzero(batch != alone)[0]
    print(f"{len(differ)} of {len(candidates)} candidates cost differently in the batch; "
          f"largest difference {np.max(np.abs(batch - alone)):.3g}")
    assert len(differ) == 0
