# ==============================================================================
# challenges.py -- legal challenges of the reconfigurable cell
# ==============================================================================

# Bit i enables branch i: 0-1 pull-up A, 2-3 pull-up B, 4-5 pull-down A, 6-7 pull-down B


class IllegalChallenge(ValueError):
    pass


def popcount(value):
    return bin(value).count("1")


def branches(challenge):
    """(pull-up A, pull-up B, pull-down A, pull-down B) branch counts."""
    return tuple(popcount((challenge >> shift) & 0b11) for shift in (0, 2, 4, 6))


def challenge_class(challenge):
    """(pull-up, pull-down) branches per side of a legal challenge."""
    up_a, _, down_a, _ = branches(challenge)
    return up_a, down_a


def is_legal(challenge):
    if not isinstance(challenge, int) or not 0 <= challenge <= 0xFF:
        return False
    up_a, up_b, down_a, down_b = branches(challenge)
    return up_a == up_b >= 1 and down_a == down_b >= 1


def check(challenge):
    if not is_legal(challenge):
        raise IllegalChallenge(
            f"challenge {challenge!r} is not legal: each side needs the same number of "
            "pull-up branches and of pull-down branches, at least one of each")
    return challenge


def legal_challenges():
    return [value for value in range(256) if is_legal(value)]
