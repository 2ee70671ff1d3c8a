"""Typed chips for the trim logic bench: the trip in C of codes 0 to 15."""


def linear(base, step):
    return [base + step * code for code in range(16)]


def changed(trips, **codes):
    """trips with some codes' trips replaced, as code7=86.0"""
    trips = list(trips)
    for name, trip in codes.items():
        trips[int(name.removeprefix("code"))] = trip
    return trips


CASES = {
    # carry 7 to 8 reversed, 85 C between: code 8 hot, code 7 cool
    "carry_reversed_split": changed(linear(70.0, 2.0), code7=86.0, code8=84.5, code9=85.5),
    # carry 7 to 8 reversed, both hot: the highest code wins, not the highest trip
    "carry_reversed_both_hot": changed(linear(70.0, 2.0), code7=84.8, code8=84.2, code9=86.0),
    # a trip of exactly 85 C reads hot
    "trip_at_85_code_9": linear(76.0, 1.0),
    "trip_at_85_code_15": linear(70.0, 1.0),
    "trip_at_85_code_0": linear(85.0, 1.5),
    "every_code_hot": linear(50.0, 2.0),
    "no_code_hot": linear(86.0, 2.0),
    # code 15 hot at 75 C: HOT rises at the third edge after power-up
    "hot_at_75": linear(40.0, 2.0),
    # no model chip does this: code 8 reads cool while 9 to 11 read hot,
    # so the search returns 7 and a full sweep 11
    "search_miss": changed(linear(70.0, 2.0), code8=86.0, code9=84.5, code10=84.6, code11=84.7),
}
