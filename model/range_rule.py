CODES = 1024
MID_SCALE = (CODES - 1) / 2
ATTACK_CODES = 128  # narrow code this close to either end, 75 % of full scale
RELEASE_CODES = 64  # wide code this close to mid-scale, half the narrow full scale
RELEASE_FRAMES = (2, 16, 128, 1024)  # by release_sel


def near_end(code):
    """Attack: a narrow code within 128 codes of either end, clipped included."""
    return code < ATTACK_CODES or code > CODES - 1 - ATTACK_CODES


def near_mid(code):
    """A wide code within 64 codes of mid-scale, 448 to 575."""
    return abs(code - MID_SCALE) < RELEASE_CODES


def next_range(code, narrow, quiet_count, auto_range, release_sel, pin_narrow):
    """The range of the next frame and the new count of quiet wide frames, from
    the frame just ended (its code and range) and the pins as the logic takes
    them at cycle 0. With auto_range low the pin sets the range."""
    if not auto_range:
        return bool(pin_narrow), 0
    if narrow:
        return not near_end(code), 0
    quiet = near_mid(code)
    due = quiet_count >= RELEASE_FRAMES[release_sel] - 1
    if quiet and due:
        return True, 0
    return False, quiet_count + 1 if quiet else 0


# Reset leaves code 0 in the wide range with no quiet frame counted.
RESET_STATE = (0, False, 0)
