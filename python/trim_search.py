#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py    wafer-sort search of the offset trim code
# ---------------------------------------------------------------------------
LOWEST = -15
HIGHEST = 15
SORT_CODE = 155            # BOR code at bor_sel = 1, transition at 908.2 mV
SORT_LEVEL = 0.9082        # V at the cell pin
VOTED_PROBES = 2           # the last probes take a majority
VOTES = 5


class SearchError(ValueError):
    pass


def trim_word(code):
    """The five trim pins of a code, sign and magnitude with trim[4] the sign."""
    if not LOWEST <= code <= HIGHEST or int(code) != code:
        raise SearchError(f"trim code {code} is outside {LOWEST} to {HIGHEST}")
    return (16 if code < 0 else 0) | abs(int(code))


def trim_code(word):
    """The code of a five-bit trim word; 10000 (minus zero) is code 0."""
    if not 0 <= word < 32 or int(word) != word:
        raise SearchError(f"trim word {word} is not five bits")
    magnitude = int(word) & 15
    return -magnitude if word & 16 else magnitude


def probe_count():
    """Probes of a binary search over the 32 outcomes of 31 codes."""
    outcomes, probes = HIGHEST - LOWEST + 2, 0
    while outcomes > 1:
        outcomes = (outcomes + 1) // 2
        probes += 1
    return probes


def search(probe, target=SORT_CODE, voted=VOTED_PROBES, votes=VOTES):
    """Highest trim code at which the forced level still reads the target code.

    A positive code moves every transition up, so the raw code at the forced
    level falls as the trim code rises. probe(code, reads) returns the raw
    codes read at a trim code, one for each read asked. The last `voted`
    probes take the majority of `votes` reads, since comparator noise can flip
    a probe near the crossing.

    Returns (code, at_end, probes), where probes lists (code, raw codes) in
    order and at_end flags a search that ended at either end of the range,
    a die to be rejected.
    """
    if votes % 2 == 0:
        raise SearchError("a majority needs an odd number of reads")
    low, high = LOWEST - 1, HIGHEST          # the answer lies in [low, high]
    total = probe_count()
    probes = []
    while low < high:
        middle = (low + high + 1) // 2
        reads = votes if len(probes) >= total - voted else 1
        codes = list(probe(middle, reads))
        if len(codes) != reads:
            raise SearchError(f"probe at trim code {middle} gave {len(codes)} codes, {reads} asked")
        probes.append((middle, codes))
        if 2 * sum(code >= target for code in codes) > reads:
            low = middle
        else:
            high = middle - 1
    code = max(low, LOWEST)
    return code, code in (LOWEST, HIGHEST), probes
