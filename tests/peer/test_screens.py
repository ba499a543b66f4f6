import glob
import os
import re

import pytest

import screens
from screens import PeerError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases")
PEER_CASES = os.path.join(CASES, "peer")
SMALL = os.path.join(CASES, "defect_small.csv")


def case(name):
    return os.path.join(PEER_CASES, name)


def keyed(rows, labels):
    return {(row.instance, row.resistance): label for row, label in zip(rows, labels)}


# datasets of a defect run

def defect_dir():
    return os.environ.get("YARDS_DEFECT_DIR")


def labels_files():
    folder = defect_dir()
    return sorted(glob.glob(os.path.join(folder, "*.labels.csv"))) if folder else []


def dataset_of(labels_path):
    return labels_path[:-len(".labels.csv")] + ".csv"


def dataset_name(labels_path):
    return os.path.basename(dataset_of(labels_path))[:-len(".csv")]


def test_defect_dir_holds_datasets():
    if not defect_dir():
        pytest.skip("YARDS_DEFECT_DIR is not set: hand cases only")
    assert labels_files(), f"no *.labels.csv in {defect_dir()}"
    for path in labels_files():
        assert os.path.isfile(dataset_of(path)), f"{path} has no dataset {dataset_of(path)}"


@pytest.mark.parametrize("labels_path", labels_files(), ids=dataset_name)
def test_threshold_screen_matches(labels_path):
    misses = screens.compare(dataset_of(labels_path), labels_path, "threshold", dataset_name(labels_path))
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("labels_path", labels_files(), ids=dataset_name)
def test_knn_screen_matches(labels_path):
    misses = screens.compare(dataset_of(labels_path), labels_path, "knn", dataset_name(labels_path))
    assert not misses, "\n".join(misses)


# threshold search

# open 5, defect-free 10 and 20, open 30: cost 2 below 5 (two overkills) and at 25 (one escape)
@pytest.mark.parametrize("order", [1, -1])
def test_threshold_tie_goes_to_fewer_overkills(order):
    delays = [5.0, 10.0, 20.0, 30.0][::order]
    labels = [1, 0, 0, 1][::order]
    assert screens.threshold_fit(delays, labels) == (25.0, 0, 1)


def test_threshold_ends():
    assert screens.threshold_fit([5.0, 6.0, 7.0], [1, 1, 1]) == (float("-inf"), 0, 0)
    assert screens.threshold_fit([5.0, 6.0, 7.0], [0, 0, 0]) == (float("inf"), 0, 0)
    assert screens.threshold_fit([5.0, 6.0, 7.0, 8.0], [1, 1, 0, 0]) == (float("-inf"), 2, 0)


# Fold 1 trains on fold 2 (the tie above) and takes 25, so its defect-free row at exactly 25 passes
# and the one at 22 too, where the lower threshold would fail both. Fold 2 trains on 22 25 (defect-free)
# and 26 28 (open) and takes 25.5, so the open at 5 escapes.
@pytest.mark.parametrize("name", ["tie.csv", "tie_reversed.csv"])
def test_threshold_screen_tie_case(name):
    dataset = screens.read_dataset(case(name))
    rows = screens.screen_rows(dataset, 30000.0)
    labels, thresholds = screens.threshold_screen(rows, screens.feature_column(dataset.volts))
    assert thresholds == {1: 25.0, 2: 25.5}
    assert keyed(rows, labels) == {(1, "0.001"): 0, (2, "0.001"): 0, (3, "0.001"): 0, (4, "0.001"): 0,
                                   (1, "30000"): 1, (2, "30000"): 1, (3, "30000"): 0, (4, "30000"): 1}
    assert screens.counts(rows, labels) == (0, 1)


# the hand count of threshold-case-1 in tests/threshold.test
def test_threshold_small_case():
    dataset = screens.read_dataset(SMALL)
    rows = screens.screen_rows(dataset, 30000.0)
    labels, thresholds = screens.threshold_screen(rows, screens.feature_column(dataset.volts))
    assert thresholds == {1: 14.5, 2: 12.75, 3: 12.25}
    assert labels == [0, 0, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1]
    assert screens.counts(rows, labels) == (2, 2)
    assert screens.compare(SMALL, case("defect_small.labels.csv"), "threshold") == []


# every training row has a twin of the other label, so failing every row costs least
def test_threshold_control_fails_every_row():
    dataset = screens.read_dataset(SMALL)
    rows = screens.screen_rows(dataset, None)
    labels, thresholds = screens.threshold_screen(rows, screens.feature_column(dataset.volts))
    assert [row.resistance for row in rows[6:]] == ["control"] * 6
    assert set(thresholds.values()) == {float("-inf")}
    assert labels == [1] * 12


def test_threshold_needs_the_nominal_supply():
    with pytest.raises(PeerError, match=r"1\.8 V"):
        screens.feature_column([1.28, 1.95])


# kNN screen

def test_vote_rule():
    assert [screens.knn_label(votes) for votes in range(6)] == [0, 0, 1, 1, 1, 1]


# Fold 1 trains on fold 2: defect-free 10 to 14 and opens 16 17 30 31 32. The defect-free row at
# 13.6 has 14 13 12 16 11 nearest (one vote, passes), the one at 14.6 has 14 16 13 17 12 (two, fails).
@pytest.mark.parametrize("name", ["votes.csv", "votes_reversed.csv"])
def test_knn_votes_case(name):
    dataset = screens.read_dataset(case(name))
    rows = screens.screen_rows(dataset, 30000.0)
    train = [row for row in rows if row.fold == 2]
    test = [row for row in rows if row.fold == 1]
    votes = screens.knn_votes([row.delays for row in train], [row.label for row in train], [row.delays for row in test])
    assert keyed(test, votes.tolist()) == {(1, "0.001"): 1, (2, "0.001"): 2, (3, "0.001"): 0,
                                           (1, "30000"): 5, (2, "30000"): 5, (3, "30000"): 5}
    labels = keyed(rows, screens.knn_screen(rows))
    assert [labels[instance, "0.001"] for instance in (1, 2, 3)] == [0, 1, 0]
    assert [labels[instance, "30000"] for instance in (1, 2, 3)] == [1, 1, 1]
    # fold 2 trains on six rows, so five neighbours always hold two of the three opens
    assert all(labels[instance, resistance] == 1 for instance in range(4, 9) for resistance in ("0.001", "30000"))


# Fold 2's defect-free rows spread 0.63 ps at 1.28 V and 37 ps at 1.8 V. Scaled by them, the opens at
# 110 and 111 ps lie 16 deviations from fold 1's defect-free rows, which take only defect-free
# neighbours. Scaled by every row, the 1.28 V spread grows to 50 ps and those two opens come nearest.
def test_knn_scaled_by_defect_free_rows():
    dataset = screens.read_dataset(case("scaling.csv"))
    rows = screens.screen_rows(dataset, 30000.0)
    train = [row for row in rows if row.fold == 2]
    test = [row for row in rows if row.fold == 1 and row.label == 0]
    arguments = ([row.delays for row in train], [row.label for row in train], [row.delays for row in test])
    assert screens.knn_votes(*arguments).tolist() == [0, 0, 0]
    assert screens.knn_votes(*arguments, free_only=False).tolist() == [2, 2, 2]
    assert screens.knn_screen(rows)[:3] == [0, 0, 0]
    assert screens.knn_screen(rows, free_only=False)[:3] == [1, 1, 1]


def test_knn_needs_five_training_rows():
    with pytest.raises(PeerError, match="5 training rows at least, not 4"):
        screens.knn_votes([[1.0], [2.0], [3.0], [4.0]], [0, 0, 1, 1], [[2.5]])


# unreadable input

@pytest.mark.parametrize("name, message", [
    ("truncated.csv", "truncated: its last line has no end"),
    ("garbled.csv", "line 9: '12.x' is not a number"),
    ("wrong_header.csv", "header 'instance,fold,ohms,label,delay_1.28,delay_1.80' is not"),
    ("missing_row.csv", "11 rows, not 6 instances at 2 resistances"),
])
def test_dataset_unreadable(name, message):
    with pytest.raises(PeerError, match=re.escape(message)):
        screens.read_dataset(case(name))


@pytest.mark.parametrize("name, message", [
    ("garbled.labels.csv", "line 17: label '2' is neither 0 nor 1"),
    ("short.labels.csv", "screen 30000 has 11 rows, not 12"),
    ("wrong_header.labels.csv", "lacks one of open, instance, fold, resistance, label, threshold"),
])
def test_labels_unreadable(name, message):
    with pytest.raises(PeerError, match=re.escape(message)):
        screens.compare(SMALL, case(name), "threshold")


def test_labels_without_knn_column():
    with pytest.raises(PeerError, match="has no knn column"):
        screens.compare(SMALL, case("defect_small.labels.csv"), "knn")


def test_mismatch_names_dataset_screen_and_row():
    misses = screens.compare(SMALL, case("flipped.labels.csv"), "threshold", "defect_small")
    assert misses == [
        "defect_small: threshold screen 30000, row 8 (labels line 21, instance 2, fold 1, resistance 30000, label 1): "
        "file 1, peer 0",
        "defect_small: threshold screen 30000: file 2 overkills and 1 escapes, peer 2 and 2",
    ]
