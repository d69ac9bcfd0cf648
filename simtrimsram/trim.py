"""Production trim"""

import sys

CODES = range(8)
ADDRESSES = range(16)
WORD_BITS = 16
WORD_MASK = (1 << WORD_BITS) - 1
GUARD_STEPS = 2

# Supply and temperature of the trim
TRIM_VDD = 1.2
TRIM_TEMP = 27


class TrimError(RuntimeError):
    """The trim found no usable code, or the macro answered wrongly."""


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"trim code {code!r} is not an integer")
    if code not in CODES:
        raise ValueError(f"trim code {code} outside {CODES[0]}..{CODES[-1]}")


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, int):
        raise ValueError(f"word {word!r} is not an integer")
    if not 0 <= word <= WORD_MASK:
        raise ValueError(f"word {word:#x} is not a {WORD_BITS}-bit word")


def check_operations(operations):
    """Return the number of reads; raise ValueError on a malformed operation."""
    reads = 0
    for index, operation in enumerate(operations):
        if not isinstance(operation, tuple) or not operation:
            raise ValueError(f"operation {index} ({operation!r}) is not a tuple")
        kind = operation[0]
        if kind == "write":
            if len(operation) != 3:
                raise ValueError(f"operation {index}: a write is ('write', address, word), not {operation!r}")
            check_word(operation[2])
        elif kind == "read":
            if len(operation) != 2:
                raise ValueError(f"operation {index}: a read is ('read', address), not {operation!r}")
            reads += 1
        else:
            raise ValueError(f"operation {index}: unknown kind {kind!r}")
        address = operation[1]
        if isinstance(address, bool) or not isinstance(address, int) or address not in ADDRESSES:
            raise ValueError(f"operation {index}: address {address!r} outside {ADDRESSES[0]}..{ADDRESSES[-1]}")
    return reads


def check_reads(operations, words):
    expected = sum(1 for operation in operations if operation[0] == "read")
    if len(words) != expected:
        raise TrimError(f"the macro returned {len(words)} words for {expected} reads")
    for word in words:
        try:
            check_word(word)
        except ValueError as error:
            raise TrimError(f"the macro returned a bad read: {error}") from None


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def inverse(word):
    return ~word & WORD_MASK


def patterns():
    first = [checkerboard(address) for address in ADDRESSES]
    return [("checkerboard", first), ("inverse", [inverse(word) for word in first])]


def pattern_operations():
    """Write each pattern into every word, then read every word back."""
    operations, expected = [], []
    for _, words in patterns():
        operations += [("write", address, words[address]) for address in ADDRESSES]
        operations += [("read", address) for address in ADDRESSES]
        expected += words
    return operations, expected


def wrong_bits(words, expected):
    return sum(bin(word ^ want).count("1") for word, want in zip(words, expected))


def print_progress(line):
    print(line, file=sys.stderr, flush=True)


def trim(macro, report=print_progress):
    """Return the first code at which both patterns read clean, plus the guard steps."""
    operations, expected = pattern_operations()
    half = len(ADDRESSES)

    # Step up from the shortest delay until both patterns read clean
    first_clean = None
    for code in CODES:
        words = list(macro.run(code, operations))
        check_reads(operations, words)
        results = []
        for index, (name, _) in enumerate(patterns()):
            part = slice(index * half, (index + 1) * half)
            results.append((name, wrong_bits(words[part], expected[part])))
        summary = ", ".join(f"{name} {count} wrong bits" if count else f"{name} clean" for name, count in results)
        report(f"trim: code {code}: {summary}")
        if all(count == 0 for _, count in results):
            first_clean = code
            break

    # Add the guard steps, and reject a result past the table rather than clamp it
    if first_clean is None:
        raise TrimError(f"no trim code from {CODES[0]} to {CODES[-1]} reads both patterns clean")
    result = first_clean + GUARD_STEPS
    if result > CODES[-1]:
        raise TrimError(f"first clean code {first_clean} plus {GUARD_STEPS} guard steps is {result}, "
                        f"above the largest code {CODES[-1]}")
    report(f"trim: first clean code {first_clean}, trimmed code {result}")
    return result
