# Run table

No runs yet.
