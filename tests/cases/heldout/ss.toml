# Held-out points that have missed at ss, one [[point]] table each. Every run that judges
# held-out points simulates them again; a run that finds a new miss appends it here.
