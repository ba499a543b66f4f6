import math
import re
from collections import namedtuple

import numpy as np
from sklearn.neighbors import KNeighborsClassifier
from sklearn.preprocessing import StandardScaler

OVERKILL_COST = 1
ESCAPE_COST = 2
NEIGHBOURS = 5
NOMINAL_VOLTS = 1.8
DATASET_HEADER = ["instance", "fold", "resistance", "label"]
LABELS_COLUMNS = ["open", "instance", "fold", "resistance", "label", "threshold"]
SCREENS = ("threshold", "knn")

Row = namedtuple("Row", "instance fold resistance ohms label delays")
Dataset = namedtuple("Dataset", "path volts rows")


class PeerError(Exception):
    pass


# reading

def read_lines(path):
    with open(path) as handle:
        text = handle.read()
    if not text:
        raise PeerError(f"{path} is empty")
    if not text.endswith("\n"):
        raise PeerError(f"{path} is truncated: its last line has no end")
    return text[:-1].split("\n")


def integer(text, where, least=1):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < least:
        raise PeerError(f"{where}: '{text}' is not an integer of {least} or more")
    return int(text)


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PeerError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PeerError(f"{where}: '{text}' is not a positive number")
    return value


def flag(text, where):
    if text not in ("0", "1"):
        raise PeerError(f"{where}: label '{text}' is neither 0 nor 1")
    return int(text)


def read_dataset(path):
    lines = read_lines(path)
    header = lines[0].split(",")
    if header[:4] != DATASET_HEADER or len(header) < 5:
        raise PeerError(f"{path}: header '{lines[0]}' is not instance, fold, resistance, label and delays")
    volts = []
    for column in header[4:]:
        match = re.fullmatch(r"delay_([0-9]+(\.[0-9]+)?)", column)
        if not match:
            raise PeerError(f"{path}: column '{column}' is not a delay at a voltage")
        volts.append(float(match.group(1)))
    if len(set(volts)) != len(volts):
        raise PeerError(f"{path}: header '{lines[0]}' repeats a voltage")

    rows = []
    seen = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        fields = line.split(",")
        if len(fields) != len(header):
            raise PeerError(f"{where}: {len(fields)} fields, not {len(header)}")
        instance = integer(fields[0], where)
        fold = integer(fields[1], where)
        ohms = positive(fields[2], where)
        label = flag(fields[3], where)
        delays = np.array([positive(field, where) for field in fields[4:]])
        if (instance, ohms) in seen:
            raise PeerError(f"{where}: instance {instance} at {fields[2]} ohms appears twice")
        seen[instance, ohms] = fold
        rows.append(Row(instance, fold, fields[2], ohms, label, delays))
    if not rows:
        raise PeerError(f"{path} holds no row")

    # every instance at every resistance, twins in one fold, one label a resistance
    instances = sorted({row.instance for row in rows})
    resistances = sorted({row.ohms for row in rows})
    if instances != list(range(1, len(instances) + 1)):
        raise PeerError(f"{path}: instances {instances[0]} to {instances[-1]} are not numbered 1 to {len(instances)}")
    if len(rows) != len(instances) * len(resistances):
        raise PeerError(f"{path}: {len(rows)} rows, not {len(instances)} instances at {len(resistances)} resistances")
    for instance in instances:
        if len({seen[instance, ohms] for ohms in resistances}) != 1:
            raise PeerError(f"{path}: the twins of instance {instance} lie in different folds")
    for ohms in resistances:
        if len({row.label for row in rows if row.ohms == ohms}) != 1:
            raise PeerError(f"{path}: the rows at {ohms:g} ohms carry both labels")
    return Dataset(path, volts, rows)


def read_labels(path, screens=("threshold",)):
    lines = read_lines(path)
    header = lines[0].split(",")
    if len(set(header)) != len(header) or any(name not in header for name in LABELS_COLUMNS):
        raise PeerError(f"{path}: header '{lines[0]}' lacks one of {', '.join(LABELS_COLUMNS)} or repeats a column")
    for screen in screens:
        if screen not in header:
            raise PeerError(f"{path}: header '{lines[0]}' has no {screen} column")
    index = {name: header.index(name) for name in header}

    entries = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        fields = line.split(",")
        if len(fields) != len(header):
            raise PeerError(f"{where}: {len(fields)} fields, not {len(header)}")
        name = fields[index["open"]]
        resistance = fields[index["resistance"]]
        if name != "control":
            positive(name, where)
        if resistance == "control" and name == "control":
            ohms = None
        else:
            ohms = positive(resistance, where)
        entry = {"line": number, "open": name, "instance": integer(fields[index["instance"]], where),
                 "fold": integer(fields[index["fold"]], where), "resistance": resistance, "ohms": ohms,
                 "label": flag(fields[index["label"]], where)}
        for screen in screens:
            entry[screen] = flag(fields[index[screen]], where)
        entries.append(entry)
    if not entries:
        raise PeerError(f"{path} holds no row")
    return entries


# screens

def screen_rows(dataset, open_ohms):
    """Every defect-free row, then the rows of the open, or for the control a copy of each
    defect-free row labelled as an open (open_ohms None)."""
    free = [row for row in dataset.rows if row.label == 0]
    if open_ohms is None:
        opens = [row._replace(resistance="control", ohms=None, label=1) for row in free]
    else:
        opens = [row for row in dataset.rows if row.label == 1 and row.ohms == open_ohms]
    if not free or not opens:
        raise PeerError(f"{dataset.path}: the screen of {open_ohms or 'control'} has {len(free)} defect-free rows "
                        f"and {len(opens)} rows of the open")
    return free + opens


def screen_names(dataset):
    """The control, then each open by its resistance, as written in the dataset."""
    written = {}
    for row in dataset.rows:
        if row.label == 1:
            written.setdefault(row.ohms, row.resistance)
    return [("control", None)] + [(written[ohms], ohms) for ohms in sorted(written)]


def feature_column(volts, nominal=NOMINAL_VOLTS):
    for index, value in enumerate(volts):
        if value == nominal:
            return index
    raise PeerError(f"the threshold screen needs the delay at {nominal} V, which the sweep {volts} lacks")


def threshold_fit(delays, labels):
    """The threshold of least cost on training rows, a row failing above it: returns the
    threshold, the overkills and the escapes."""
    delays = np.asarray(delays, dtype=float)
    labels = np.asarray(labels, dtype=int)
    if delays.size == 0 or delays.shape != labels.shape:
        raise PeerError(f"a threshold needs one label a delay and a row at least, not {delays.size} and {labels.size}")
    values = np.unique(delays)
    candidates = np.concatenate(([-np.inf], (values[:-1] + values[1:]) / 2.0, [np.inf]))
    fails = delays[np.newaxis, :] > candidates[:, np.newaxis]
    overkills = np.sum(fails & (labels == 0), axis=1)
    escapes = np.sum(~fails & (labels == 1), axis=1)
    costs = OVERKILL_COST * overkills + ESCAPE_COST * escapes
    best = min(range(candidates.size), key=lambda index: (costs[index], overkills[index], candidates[index]))
    return float(candidates[best]), int(overkills[best]), int(escapes[best])


def folds_of(rows):
    folds = sorted({row.fold for row in rows})
    if len(folds) < 2:
        raise PeerError(f"cross-validation needs two folds at least, not {len(folds)}")
    return folds


def threshold_screen(rows, column):
    """Labels of the rows as tested in their folds, and the threshold of every fold."""
    delays = np.array([row.delays[column] for row in rows])
    labels = np.array([row.label for row in rows])
    folds = np.array([row.fold for row in rows])
    predicted = np.zeros(len(rows), dtype=int)
    thresholds = {}
    for fold in folds_of(rows):
        tested = folds == fold
        threshold = threshold_fit(delays[~tested], labels[~tested])[0]
        thresholds[fold] = threshold
        predicted[tested] = delays[tested] > threshold
    return predicted.tolist(), thresholds


def knn_votes(train_features, train_labels, test_features, free_only=True):
    """Defective votes among the nearest training rows of each test row, with the features scaled
    by the defect-free training rows (or by every training row, to show the difference)."""
    train_features = np.asarray(train_features, dtype=float)
    train_labels = np.asarray(train_labels, dtype=int)
    if train_labels.size < NEIGHBOURS:
        raise PeerError(f"a kNN screen needs {NEIGHBOURS} training rows at least, not {train_labels.size}")
    reference = train_features[train_labels == 0] if free_only else train_features
    if reference.shape[0] == 0:
        raise PeerError("a kNN screen needs defect-free training rows to scale by")
    scaler = StandardScaler().fit(reference)
    model = KNeighborsClassifier(n_neighbors=NEIGHBOURS, algorithm="brute", metric="euclidean")
    model.fit(scaler.transform(train_features), train_labels)
    neighbours = model.kneighbors(scaler.transform(np.asarray(test_features, dtype=float)), return_distance=False)
    return train_labels[neighbours].sum(axis=1)


def knn_label(votes):
    # kept in integers, so 2 votes of 5 fail and no rounding decides a row
    return int((OVERKILL_COST + ESCAPE_COST) * int(votes) > OVERKILL_COST * NEIGHBOURS)


def knn_screen(rows, free_only=True):
    features = np.array([row.delays for row in rows])
    labels = np.array([row.label for row in rows])
    folds = np.array([row.fold for row in rows])
    predicted = np.zeros(len(rows), dtype=int)
    for fold in folds_of(rows):
        tested = folds == fold
        votes = knn_votes(features[~tested], labels[~tested], features[tested], free_only)
        predicted[tested] = [knn_label(count) for count in votes]
    return predicted.tolist()


def counts(rows, predicted):
    overkills = sum(1 for row, label in zip(rows, predicted) if row.label == 0 and label == 1)
    escapes = sum(1 for row, label in zip(rows, predicted) if row.label == 1 and label == 0)
    return overkills, escapes


def screen_labels(dataset, screen):
    """Every screen of the dataset: name, rows and the peer's labels."""
    if screen not in SCREENS:
        raise PeerError(f"no screen named '{screen}'")
    column = feature_column(dataset.volts) if screen == "threshold" else None
    results = []
    for name, ohms in screen_names(dataset):
        rows = screen_rows(dataset, ohms)
        predicted = threshold_screen(rows, column)[0] if screen == "threshold" else knn_screen(rows)
        results.append((name, rows, predicted))
    return results


# comparison

def same_row(row, entry):
    if row.instance != entry["instance"] or row.fold != entry["fold"] or row.label != entry["label"]:
        return False
    if row.ohms is None:
        return entry["ohms"] is None
    return entry["ohms"] == row.ohms


def compare(dataset_path, labels_path, screen, name=None):
    """Mismatches between the peer and the labels file, one line each; a labels file that does not
    hold the dataset's screens row for row fails."""
    name = name or dataset_path
    dataset = read_dataset(dataset_path)
    entries = read_labels(labels_path, (screen,))
    grouped = {}
    for entry in entries:
        grouped.setdefault(entry["open"], []).append(entry)
    results = screen_labels(dataset, screen)

    found = {None if key == "control" else float(key) for key in grouped}
    if found != {ohms for _, ohms in screen_names(dataset)}:
        raise PeerError(f"{labels_path}: screens {sorted(grouped)}, not the dataset's "
                        f"{[open_name for open_name, _ in screen_names(dataset)]}")
    keys = {(None if key == "control" else float(key)): key for key in grouped}

    misses = []
    for open_name, rows, predicted in results:
        ohms = None if open_name == "control" else float(open_name)
        theirs = grouped[keys[ohms]]
        if len(theirs) != len(rows):
            raise PeerError(f"{labels_path}: screen {open_name} has {len(theirs)} rows, not {len(rows)}")
        for position, (row, entry, label) in enumerate(zip(rows, theirs, predicted), start=1):
            if not same_row(row, entry):
                raise PeerError(f"{labels_path} line {entry['line']}: instance {entry['instance']} fold {entry['fold']} "
                                f"at {entry['resistance']} label {entry['label']}, not row {position} of screen "
                                f"{open_name} (instance {row.instance} fold {row.fold} at {row.resistance} label {row.label})")
            if entry[screen] != label:
                misses.append(f"{name}: {screen} screen {open_name}, row {position} (labels line {entry['line']}, "
                              f"instance {row.instance}, fold {row.fold}, resistance {row.resistance}, label {row.label}): "
                              f"file {entry[screen]}, peer {label}")
        ours = counts(rows, predicted)
        written_counts = counts(rows, [entry[screen] for entry in theirs])
        if ours != written_counts:
            misses.append(f"{name}: {screen} screen {open_name}: file {written_counts[0]} overkills and "
                          f"{written_counts[1]} escapes, peer {ours[0]} and {ours[1]}")
    return misses
