from egrix import model


def offset_shifts(every, trip_shift, baseline_shift, sigmas, holes):
    """Each matched device's threshold shift at OUT per volt of its own draw."""
    shifts = []
    for (block, name, kind, width, length), sigma in zip(every, sigmas):
        key = (block, name)
        shifts.append(model.threshold_shift_v(trip_shift.get(key, 0.0), baseline_shift.get(key, 0.0),
                                              holes) / sigma)
    return shifts


def offset_budget(every, trip_shift, baseline_shift, sigmas, slope, total_e, holes=False):
    """Each matched device's part of the offset spread, largest first."""
    label = "budget_holes" if holes else "budget"
    rows = []
    for (block, name, kind, width, length), sigma in zip(every, sigmas):
        trip = trip_shift.get((block, name), 0.0) / sigma
        base = baseline_shift.get((block, name), 0.0) / sigma
        part = abs(model.threshold_shift_v(trip, base, holes)) * sigma / slope
        rows.append((part, block, name, kind, width, length, trip, base, sigma))
    rows.sort(reverse=True)
    print(f"{label}: block device kind W L trip_mv_per_mv baseline_mv_per_mv sigma_mv part_e share_pct")
    for part, block, name, kind, width, length, trip, base, sigma in rows:
        print(f"{label}: {block} {name} {kind} {width:g} {length:g} {trip:.4f} {base:.4f} "
              f"{sigma * 1e3:.3f} {part:.1f} {100 * (part / total_e) ** 2:.1f}")


def step_budget(gain_change, stage_change, total):
    """Each device's part of the pixel-wide step spread, largest first."""
    rows = sorted(((abs(change), "gain", block, name) for (block, name), change in gain_change.items()),
                  reverse=True)[:8]
    rows += sorted(((abs(change), "stage", block, name)
                    for (block, name), change in stage_change.items()), reverse=True)[:12]
    print("step: part block device change_pct share_pct")
    for change, part, block, name in rows:
        print(f"step: {part} {block} {name} {100 * change:.3f} {100 * (change / total) ** 2:.1f}")
