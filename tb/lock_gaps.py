"""Lock pin gaps at first carries"""


def lock_gaps(locks, starts):
    """Logic cycles the lock pin stays low from each start, a cycle whose carry dropped it.

    locks holds the pin as read after each clk_logic edge, 0 or 1. A gap counts the cycles from the
    carry to the first cycle with the pin high again; one that never closes cannot be measured.
    """
    for cycle, level in enumerate(locks):
        if level not in (0, 1):
            raise ValueError(f"lock pin not 0 or 1 at cycle {cycle}: {level!r}")
    gaps = []
    for start in starts:
        if not 0 < start < len(locks):
            raise ValueError(f"carry at cycle {start} outside the {len(locks)} cycles read")
        if locks[start - 1] != 1 or locks[start] != 0:
            raise ValueError(f"the lock pin did not fall at the carry at cycle {start}")
        end = next((cycle for cycle in range(start, len(locks)) if locks[cycle] == 1), None)
        if end is None:
            raise ValueError(f"the lock pin was still low {len(locks) - start} cycles after the carry at cycle {start}")
        gaps.append(end - start)
    return gaps


def gap_range(gaps):
    """Shortest and longest gap."""
    if not gaps:
        raise ValueError("no first carry dropped the lock pin")
    return min(gaps), max(gaps)
