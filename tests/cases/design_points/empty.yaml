# Nothing but this comment

